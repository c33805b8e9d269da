# Fourth-order cascade measurements

import math

import numpy as np

from measure import MeasureError, REFERENCE_HZ

# second cutoff over the first at each fc2 code
NOMINAL_RATIOS = (1.00, 0.71, 0.50, 0.35)


# Second-cutoff code

def fc2_code(environment):
    """The fc2 code that signoff sets for a run, from SIGNOFF_FC2_CODE.

    signoff writes the parameter as a number, so "3" and "3.0" are both read as code 3.
    """
    text = environment.get("SIGNOFF_FC2_CODE")
    if text is None or not text.strip():
        raise MeasureError("SIGNOFF_FC2_CODE is not set; run the bench with fc2_code in its rows' at")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_FC2_CODE is {text!r}, not a number") from None
    if not value.is_integer() or not 0 <= value < len(NOMINAL_RATIOS):
        raise MeasureError(f"SIGNOFF_FC2_CODE is {text!r}, not a code from 0 to {len(NOMINAL_RATIOS) - 1}")
    return int(value)


def nominal_ratio(code):
    if code not in range(len(NOMINAL_RATIOS)):
        raise MeasureError(f"fc2 code {code} is not a code from 0 to {len(NOMINAL_RATIOS) - 1}")
    return NOMINAL_RATIOS[code]


# AC responses

def _sweep(freq, gain):
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain)
    if freq.ndim != 1 or freq.shape != gain.shape or len(freq) < 2:
        raise MeasureError("AC record needs at least 2 points and equal lengths")
    if not np.all(np.diff(freq) > 0) or freq[0] <= 0:
        raise MeasureError("AC frequencies must be positive and rising")
    if not np.all(np.isfinite(gain)) or np.any(np.abs(gain) == 0):
        raise MeasureError("AC gain is zero or not finite at some frequency")
    return freq, gain


def level_db(freq, gain, at_hz):
    """Gain in dB at one frequency, interpolated in log frequency."""
    freq, gain = _sweep(freq, gain)
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"AC record spans {freq[0]:.6g} Hz to {freq[-1]:.6g} Hz and does not contain {at_hz:.6g} Hz")
    level = 20 * np.log10(np.abs(gain))
    return float(np.interp(math.log10(at_hz), np.log10(freq), level))


def stopband_db(freq, gain, stop_hz):
    """1 kHz gain less the gain at stop_hz in dB, positive for a low-pass."""
    return level_db(freq, gain, REFERENCE_HZ) - level_db(freq, gain, stop_hz)


def section_response(freq_cascade, cascade, freq_first, first):
    """Response of section 2 alone: the cascade's over section 1's, on the same frequencies."""
    freq_cascade, cascade = _sweep(freq_cascade, cascade)
    freq_first, first = _sweep(freq_first, first)
    if freq_cascade.shape != freq_first.shape or not np.allclose(freq_cascade, freq_first, rtol=1e-9, atol=0):
        raise MeasureError("the two AC records do not share their frequencies")
    return freq_cascade, np.asarray(cascade, dtype=complex) / np.asarray(first, dtype=complex)


# Second-order fit

FIT_DELAY_POINTS = 201
FIT_REFINE_STEPS = 60
FIT_MAX_ERROR = 0.1


def _fit_at_delay(s, response, delay):
    """Linear fit of (a0 + a1 s + a2 s^2) h exp(s T) = 1, which weights the error by h."""
    rotated = response * np.exp(s * delay)
    matrix = np.column_stack([rotated, s * rotated, s * s * rotated])
    stacked = np.concatenate([matrix.real, matrix.imag])
    target = np.concatenate([np.ones(len(s)), np.zeros(len(s))])
    (a0, a1, a2), *_ = np.linalg.lstsq(stacked, target, rcond=None)
    if not (a0 > 0 and a1 > 0 and a2 > 0):
        return None
    model = np.exp(-s * delay) / (a0 + a1 * s + a2 * s * s)
    error = float(np.sqrt(np.mean(np.abs(model / response - 1) ** 2)))
    return error, a0, a1, a2


def fit_lowpass_delay(freq, response, fmin, fmax):
    """Fit h = k exp(-s T) / (s^2 / w0^2 + s / (Q w0) + 1) between fmin and fmax.

    Returns (k, f0_hz, q, delay_s, rms_error), the error relative to the response.
    For each delay the fit is linear. The delay is searched on a grid up to a
    quarter period of fmax and refined by golden section about the best point.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != response.shape:
        raise MeasureError("frequencies and response must be 1-D and of equal length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise MeasureError("response holds a non-finite value")
    if not 0 < fmin < fmax:
        raise MeasureError(f"fit band {fmin:.6g} Hz to {fmax:.6g} Hz is empty")
    inside = (freq >= fmin) & (freq <= fmax)
    if np.count_nonzero(inside) < 6:
        raise MeasureError(f"fewer than 6 points between {fmin:.6g} Hz and {fmax:.6g} Hz")
    if np.any(response[inside] == 0):
        raise MeasureError("response is zero inside the fit band")
    s = 2j * math.pi * freq[inside]
    h = response[inside]

    # search the delay on a coarse grid
    longest = 0.25 / fmax
    delays = np.linspace(0.0, longest, FIT_DELAY_POINTS)
    errors = [(_fit_at_delay(s, h, delay) or (math.inf,))[0] for delay in delays]
    best = int(np.argmin(errors))
    if not math.isfinite(errors[best]):
        raise MeasureError("no delay gives a second-order low-pass with positive coefficients")

    # refine between the neighbouring grid points by golden section
    step = delays[1] - delays[0]
    low, high = max(0.0, delays[best] - step), min(longest, delays[best] + step)
    golden = (math.sqrt(5) - 1) / 2

    def error_at(delay):
        result = _fit_at_delay(s, h, delay)
        return result[0] if result else math.inf

    left, right = high - golden * (high - low), low + golden * (high - low)
    left_error, right_error = error_at(left), error_at(right)
    for _ in range(FIT_REFINE_STEPS):
        if left_error <= right_error:
            high, right, right_error = right, left, left_error
            left = high - golden * (high - low)
            left_error = error_at(left)
        else:
            low, left, left_error = left, right, right_error
            right = low + golden * (high - low)
            right_error = error_at(right)
    delay = 0.5 * (low + high)
    result = _fit_at_delay(s, h, delay)
    if result is None or result[0] > errors[best]:
        delay, result = delays[best], _fit_at_delay(s, h, delays[best])
    error, a0, a1, a2 = result
    if error > FIT_MAX_ERROR:
        raise MeasureError(
            f"the best second-order fit misses the response by {100 * error:.3g} % rms between "
            f"{fmin:.6g} Hz and {fmax:.6g} Hz")

    gain = 1.0 / a0
    omega0 = math.sqrt(a0 / a2)
    q = math.sqrt(a0 * a2) / a1
    return float(gain), float(omega0 / (2 * math.pi)), float(q), float(delay), float(error)


# Edges and settling

def _record(time, signal):
    """A transient record as float arrays, refused when short, unequal or not finite."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise MeasureError("record needs at least 2 points and equal lengths")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("record holds a non-finite value")
    return time, signal


def edges(time, signal, level):
    """Times and directions (+1 rising, -1 falling) at which a signal crosses level."""
    time, signal = _record(time, signal)
    above = signal > level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
        crossing = time[index] + fraction * (time[index + 1] - time[index])
        found.append((float(crossing), 1 if above[index + 1] else -1))
    return found


def _mean(time, signal, start, stop):
    """Time-weighted mean of the linear interpolant over [start, stop]."""
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start))


def settle_to_final(time, signal, event_time, stop_time, band_fraction=0.01, final_span=None):
    """Time after event_time at which the signal last leaves a band about its final value.

    The final value is the mean over the last final_span before stop_time (a
    tenth of the interval by default), and the band is band_fraction of that
    value, not of the step. A signal that still moves by more than the band
    across that window, or leaves the band inside it, is refused. Returns
    (settle_s, final_value).
    """
    time, signal = _record(time, signal)
    if not np.all(np.diff(time) > 0):
        raise MeasureError("record time is not strictly rising")
    if not band_fraction > 0:
        raise MeasureError(f"band fraction must be positive, got {band_fraction}")
    if not time[0] <= event_time < stop_time <= time[-1]:
        raise MeasureError(
            f"interval {event_time:.6g} s to {stop_time:.6g} s is not inside the record "
            f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    if final_span is None:
        final_span = 0.1 * (stop_time - event_time)
    if not 0 < final_span < stop_time - event_time:
        raise MeasureError(f"final window of {final_span:.6g} s does not fit the interval")

    # average the last window for the final value
    start = stop_time - final_span
    final = _mean(time, signal, start, stop_time)
    if final == 0:
        raise MeasureError("final value is zero, so a band relative to it is empty")
    band = band_fraction * abs(final)

    # refuse a record still moving across its final window
    fifth = final_span / 5
    drift = _mean(time, signal, stop_time - fifth, stop_time) - _mean(time, signal, start, start + fifth)
    if abs(drift) > band:
        raise MeasureError(
            f"signal moves by {drift:.4g} across its final window, more than {100 * band_fraction:g} % "
            f"of its final value")

    # find the last sample outside the band, then its crossing
    window = (time >= event_time) & (time <= stop_time)
    deviation = signal - final
    outside = np.flatnonzero(window & (np.abs(deviation) > band))
    if len(outside) == 0:
        return 0.0, final
    index = outside[-1]
    if time[index] >= start:
        raise MeasureError(
            f"signal is outside {100 * band_fraction:g} % of its final value inside the final window")
    edge = math.copysign(band, deviation[index])
    fraction = (edge - deviation[index]) / (deviation[index + 1] - deviation[index])
    crossing = time[index] + fraction * (time[index + 1] - time[index])
    return float(crossing - event_time), final


# Statistics over runs

def sample_sigma(values):
    """Standard deviation of mismatch samples, with n - 1 in the denominator as signoff takes it."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise MeasureError(f"a sigma needs at least 2 samples, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a sample value is not a finite number")
    return float(np.std(values, ddof=1))
