# Measurement library

import math
import os

import numpy as np


class MeasureError(Exception):
    pass


# Data files

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by vector name. A name that appears twice
    in the header (the real and imaginary parts of an AC vector) is returned
    as one complex array.
    """
    names = list(names)
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    # skip blank lines but keep line numbers for messages
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: file is empty")

    header_number, header = numbered[0]
    if header != names:
        raise MeasureError(f"{path}: header is {' '.join(header)!r}, expected {' '.join(names)!r}")

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: non-finite value in {' '.join(fields)!r}")
        rows.append(values)

    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    table = np.array(rows)

    if not np.all(np.diff(table[:, 0]) > 0):
        raise MeasureError(f"{path}: first column ({names[0]}) is not strictly rising")

    # combine repeated names into complex vectors
    data = {}
    for name in dict.fromkeys(names):
        columns = [index for index, other in enumerate(names) if other == name]
        if len(columns) == 1:
            data[name] = table[:, columns[0]]
        elif len(columns) == 2:
            data[name] = table[:, columns[0]] + 1j * table[:, columns[1]]
        else:
            raise MeasureError(f"{path}: name {name!r} appears {len(columns)} times")
    return data


# Interpolation

def _hermite(x, y, xq):
    """Cubic Hermite interpolation on a non-uniform grid.

    Slopes come from three-point differences, so the error falls as the cube
    of the step, which keeps interpolation products well under the -60 dB
    harmonics that a THD measurement must still see.
    """
    if len(x) < 3:
        return np.interp(xq, x, y)

    step = np.diff(x)
    slope = np.diff(y) / step

    # estimate slopes at the nodes
    node_slope = np.empty_like(y)
    node_slope[1:-1] = (step[1:] * slope[:-1] + step[:-1] * slope[1:]) / (step[:-1] + step[1:])
    node_slope[0] = ((2 * step[0] + step[1]) * slope[0] - step[0] * slope[1]) / (step[0] + step[1])
    node_slope[-1] = ((2 * step[-1] + step[-2]) * slope[-1] - step[-1] * slope[-2]) / (step[-1] + step[-2])

    # evaluate the basis on each interval
    index = np.clip(np.searchsorted(x, xq, side="right") - 1, 0, len(x) - 2)
    width = step[index]
    s = (xq - x[index]) / width
    h00 = (1 + 2 * s) * (1 - s) ** 2
    h10 = s * (1 - s) ** 2
    h01 = s * s * (3 - 2 * s)
    h11 = s * s * (s - 1)
    return (h00 * y[index] + h10 * width * node_slope[index]
            + h01 * y[index + 1] + h11 * width * node_slope[index + 1])


def _window_mean(time, signal, start, stop):
    """Time-weighted mean of the linear interpolant over [start, stop]."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start))


# Tone analysis

POINTS_PER_PERIOD = 128
HARMONICS = range(2, 10)


def _coherent_dft(time, signal, freq, periods, points_per_period=POINTS_PER_PERIOD):
    """DFT of the last whole periods of a record, resampled coherently and scaled by the point count."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not freq > 0:
        raise MeasureError(f"tone frequency must be positive, got {freq}")
    if periods < 1 or int(periods) != periods:
        raise MeasureError(f"number of periods must be a positive integer, got {periods}")
    periods = int(periods)
    if len(time) < 2 or len(time) != len(signal):
        raise MeasureError("tone record needs at least 2 points and equal lengths")

    # place the window at the end of the record
    period = 1.0 / freq
    stop = time[-1]
    start = stop - periods * period
    if start < time[0] - 1e-9 * period:
        raise MeasureError(
            f"record spans {time[-1] - time[0]:.6g} s, shorter than {periods} periods "
            f"of {freq:.6g} Hz ({periods * period:.6g} s)")

    # resample coherently, dropping the end point that repeats the start
    count = periods * points_per_period
    grid = start + np.arange(count) * (period / points_per_period)
    grid = np.clip(grid, time[0], time[-1])
    first = max(np.searchsorted(time, start) - 2, 0)
    uniform = _hermite(time[first:], signal[first:], grid)
    return np.fft.rfft(uniform) / count


def tone(time, signal, freq, periods):
    """Return (dc, amplitude, thd_db) over the last whole periods of a record.

    The amplitude is the peak value of the fundamental. THD covers harmonics
    2 to 9.
    """
    spectrum = _coherent_dft(time, signal, freq, periods)
    periods = int(periods)

    # take amplitudes from the DFT bins of each harmonic
    dc = float(spectrum[0].real)
    amplitude = float(2 * abs(spectrum[periods]))
    if amplitude == 0:
        raise MeasureError(f"no tone at {freq:.6g} Hz in the record")
    harmonic_power = sum(abs(2 * spectrum[h * periods]) ** 2 for h in HARMONICS)
    thd_db = 10 * math.log10(harmonic_power / amplitude**2) if harmonic_power > 0 else -math.inf
    return dc, amplitude, thd_db


def tone_spectrum(time, signal, freq, periods, points_per_period=POINTS_PER_PERIOD):
    """Return (frequency, amplitude) of every DFT bin over the last whole periods of a record.

    The bins are freq / periods apart, so harmonic k sits in bin k * periods.
    Amplitudes are peak values, except the mean in bin 0 and the Nyquist bin.
    """
    spectrum = _coherent_dft(time, signal, freq, periods, points_per_period)
    amplitude = 2 * np.abs(spectrum)
    amplitude[0] /= 2
    amplitude[-1] /= 2
    frequency = np.arange(len(spectrum)) * (freq / int(periods))
    return frequency, amplitude


def harmonic_levels(time, signal, freq, periods, orders=range(1, 10)):
    """Return {order: level in dBc} of the harmonics of a tone, coherent like tone()."""
    frequency, amplitude = tone_spectrum(time, signal, freq, periods)
    periods = int(periods)
    fundamental = amplitude[periods]
    if not fundamental > 1e-9 * np.max(amplitude):
        raise MeasureError(f"no tone at {freq:.6g} Hz in the record")

    levels = {}
    for order in orders:
        index = order * periods
        if order < 1 or index >= len(amplitude) - 1:
            raise MeasureError(
                f"harmonic {order} of {freq:.6g} Hz is outside the spectrum, which ends at {frequency[-1]:.6g} Hz")
        ratio = amplitude[index] / fundamental
        levels[order] = 20 * math.log10(ratio) if ratio > 0 else -math.inf
    return levels


def gain_db(amplitude_out, amplitude_in):
    if not (amplitude_out > 0 and amplitude_in > 0):
        raise MeasureError(f"gain needs positive amplitudes, got {amplitude_out} and {amplitude_in}")
    return 20 * math.log10(amplitude_out / amplitude_in)


# AC response

REFERENCE_HZ = 1e3
CUTOFF_DB = 10 * math.log10(2)


def ac_figures(freq, gain):
    """Return (dc_gain_db, peaking_db, f0_hz) from a gain sweep.

    The gain may be complex; only its magnitude is used. The 1 kHz gain is
    the reference for peaking and for the -3.0103 dB crossing.
    """
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if len(freq) < 2 or len(freq) != len(magnitude):
        raise MeasureError("AC record needs at least 2 points and equal lengths")
    if not np.all(np.diff(freq) > 0) or freq[0] <= 0:
        raise MeasureError("AC frequencies must be positive and rising")
    if not (freq[0] <= REFERENCE_HZ <= freq[-1]):
        raise MeasureError(
            f"AC record spans {freq[0]:.6g} Hz to {freq[-1]:.6g} Hz and does not contain 1 kHz")
    if np.any(magnitude <= 0):
        raise MeasureError("AC gain is zero at some frequency")

    # interpolate the 1 kHz gain in log frequency
    log_freq = np.log10(freq)
    level = 20 * np.log10(magnitude)
    reference_db = float(np.interp(math.log10(REFERENCE_HZ), log_freq, level))

    # peak above 1 kHz, never below the 1 kHz point itself
    above = freq > REFERENCE_HZ
    peaking_db = max(0.0, float(np.max(level[above] - reference_db))) if np.any(above) else 0.0

    # find the first point below the cutoff level
    target = reference_db - CUTOFF_DB
    below = np.flatnonzero(above & (level <= target))
    if len(below) == 0:
        raise MeasureError(
            f"gain does not fall {CUTOFF_DB:.4f} dB below its 1 kHz value up to {freq[-1]:.6g} Hz")
    index = below[0]
    if freq[index - 1] > REFERENCE_HZ:
        left_log, left_db = log_freq[index - 1], level[index - 1]
    else:
        left_log, left_db = math.log10(REFERENCE_HZ), reference_db
    fraction = (left_db - target) / (left_db - level[index])
    f0_hz = 10 ** (left_log + fraction * (log_freq[index] - left_log))
    return reference_db, peaking_db, float(f0_hz)


# Settling

def _step_levels(time, signal, step_time):
    """Initial and final levels of a step record: the mean of the 5% before the step and of the last 5%."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) < 2 or len(time) != len(signal):
        raise MeasureError("step record needs at least 2 points and equal lengths")
    if not (time[0] < step_time < time[-1]):
        raise MeasureError(
            f"step at {step_time:.6g} s is not inside the record ({time[0]:.6g} s to {time[-1]:.6g} s)")

    # average the final and initial windows
    span = time[-1] - time[0]
    final_start = time[-1] - 0.05 * span
    if final_start <= step_time:
        raise MeasureError("record ends too soon after the step to average a final value")
    final = _window_mean(time, signal, final_start, time[-1])
    initial = _window_mean(time, signal, max(time[0], step_time - 0.05 * span), step_time)
    if abs(final - initial) <= 1e-9 * max(abs(final), abs(initial)):
        raise MeasureError(f"step size is zero (initial {initial:.6g}, final {final:.6g})")
    return time, signal, initial, final


def settle_time(time, signal, step_time, band_fraction=0.01):
    """Return the time after step_time at which the signal last leaves its band.

    The band is band_fraction of the step size around the final value.
    """
    if not band_fraction > 0:
        raise MeasureError(f"band fraction must be positive, got {band_fraction}")
    time, signal, initial, final = _step_levels(time, signal, step_time)
    step = final - initial
    band = band_fraction * abs(step)

    # find the last sample outside the band
    deviation = signal - final
    outside = np.flatnonzero((time >= step_time) & (np.abs(deviation) > band))
    if len(outside) == 0:
        return 0.0
    index = outside[-1]
    if index == len(time) - 1:
        raise MeasureError("signal is still outside the band at the end of the record")

    # interpolate the band crossing to the next sample
    edge = math.copysign(band, deviation[index])
    fraction = (edge - deviation[index]) / (deviation[index + 1] - deviation[index])
    crossing = time[index] + fraction * (time[index + 1] - time[index])
    return float(crossing - step_time)


def overshoot_pct(time, signal, step_time):
    """Return the largest excursion past the final value after the step, in % of the step, 0 if none."""
    time, signal, initial, final = _step_levels(time, signal, step_time)
    step = final - initial
    beyond = (signal[time >= step_time] - final) / step
    return float(max(0.0, beyond.max()) * 100)


# Trim

def _trim_table(codes, f0s):
    codes = np.asarray(codes)
    f0s = np.asarray(f0s, dtype=float)
    if codes.ndim != 1 or codes.shape != f0s.shape:
        raise MeasureError("codes and f0 values must be 1-D and of equal length")
    if len(codes) < 2:
        raise MeasureError(f"trim sweep needs at least 2 codes, got {len(codes)}")
    if len(np.unique(codes)) != len(codes):
        raise MeasureError(f"trim sweep has duplicate codes: {sorted(codes.tolist())}")
    if not np.all(np.isfinite(f0s)) or np.any(f0s <= 0):
        raise MeasureError("trim sweep has a non-positive or non-finite f0")
    order = np.argsort(codes, kind="stable")
    return codes[order], f0s[order]


def pick_code(codes, f0s, target=1e6):
    """Return (code, error_pct) for the code whose f0 is nearest target in ratio."""
    if not target > 0:
        raise MeasureError(f"target must be positive, got {target}")
    codes, f0s = _trim_table(codes, f0s)
    index = int(np.argmin(np.abs(np.log(f0s / target))))
    return codes[index].item(), float(100 * (f0s[index] / target - 1))


def trim_span(codes, f0s, default_code):
    """Return (low_ratio, high_ratio, max_step_pct) of a trim sweep.

    The ratios are f0 at the lowest and highest codes over f0 at the
    default code. The step is taken between neighbouring codes.
    """
    codes, f0s = _trim_table(codes, f0s)
    matches = np.flatnonzero(codes == default_code)
    if len(matches) == 0:
        raise MeasureError(f"default code {default_code} is not in the trim sweep")
    default_f0 = f0s[matches[0]]

    # compare neighbouring codes in either direction
    steps = np.maximum(f0s[1:], f0s[:-1]) / np.minimum(f0s[1:], f0s[:-1])
    return (float(f0s[0] / default_f0), float(f0s[-1] / default_f0),
            float(100 * (np.max(steps) - 1)))


# Drift

def drift_pct(f0, f0_reference):
    if not (f0 > 0 and f0_reference > 0):
        raise MeasureError(f"drift needs positive frequencies, got {f0} and {f0_reference}")
    return 100 * (f0 / f0_reference - 1)


# Figures of a run

def run_folder_file(name):
    """Path of a data file in the run folder that the sign-off tool names."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def check_figures(figures):
    """Return the figures, or raise if any of them is not a finite number."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number ({value})")
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
