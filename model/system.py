#!/usr/bin/env python3
# System records on the model

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time as clock

import numpy as np
from scipy import signal as lti

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

VA_FILE = os.path.join(ROOT, "model", "prism_biquad.va")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
RUN_MARKER = ".system_run"
NGSPICE_TIMEOUT = 900

BIAS = 10e-6

# tones over amplitude and frequency
AMPLITUDES = (1e-6, 2e-6, 5e-6, 8e-6)
FREQUENCIES = (10e3, 30e3, 100e3, 300e3, 1e6)
SETTLE = 20e-6
ANALYSED = 20e-6
STEPS_PER_PERIOD = 500

# long spectrum
SPECTRUM_FREQ = 100e3
SPECTRUM_AMPLITUDE = 5e-6
SPECTRUM_PERIODS = 200
SPECTRUM_SETTLE_PERIODS = 2
SPECTRUM_POINTS = 256

# sensor record
RECORD_STOP = 1e-3
RECORD_STEP = 20e-9
RECORD_SEED = 1
SLOW_BAND = 5e3
SLOW_PEAK = 2.0e-6
RECORD_TONES = ((20e3, 0.5e-6), (200e3, 0.5e-6), (2e6, 0.4e-6), (5e6, 0.2e-6))
STEP_TIME = 600e-6
STEP_SIZE = 1e-6
FADE_IN = 50e-6
SIGNAL_LIMIT = 5e-6

SECTION = re.compile(r"^section (\S+) (begin|end)(?: (\S+))?$")
ERROR = re.compile(r"(?i)^\s*error\b|^\s*warning from checkvalid|aborted|timestep too small|singular matrix")
PARAMETER = re.compile(r"^\s*parameter\s+(?:real|integer)\s+(\w+)", re.M)
TEMP_LINE = re.compile(r"(?im)^\s*\.(?:temp\s+|options?\s+(?:.*\s)?temp\s*=\s*)([-+0-9.eE]+)")
VDD_LINE = re.compile(r"(?im)^\s*\.param\s+(?:.*\s)?vdd\s*=\s*([-+0-9.eE]+)")

FIGURE_SIZE = (6.0, 3.6)
FIGURE_DPI = 90
FIGURE_LIMIT = 80_000


def log(message):
    print(f"system: {message}", file=sys.stderr, flush=True)


def relative(path):
    path = os.path.abspath(path)
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


# Inputs

def va_parameters(path=VA_FILE):
    try:
        with open(path) as handle:
            names = PARAMETER.findall(handle.read())
    except OSError as error:
        raise measure.MeasureError(f"{path}: cannot read ({error})") from None
    if not names:
        raise measure.MeasureError(f"{path}: no parameters found")
    return names


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_params(path, names):
    """Read a model_params.json file and check it against the model's parameter names."""
    try:
        with open(path) as handle:
            content = json.load(handle)
    except FileNotFoundError:
        raise measure.MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise measure.MeasureError(f"{path}: cannot read ({error})") from None

    if not isinstance(content, dict):
        raise measure.MeasureError(f"{path}: not a JSON object")
    for key in ("corner", "temp", "vdd", "code", "parameters"):
        if key not in content:
            raise measure.MeasureError(f"{path}: key {key!r} is missing")
    if not isinstance(content["corner"], str) or not content["corner"]:
        raise measure.MeasureError(f"{path}: corner must be a name")
    for key in ("temp", "vdd"):
        if not _number(content[key]):
            raise measure.MeasureError(f"{path}: {key} is not a finite number ({content[key]!r})")
    code = content["code"]
    if not (isinstance(code, int) and not isinstance(code, bool) and 0 <= code <= 15):
        raise measure.MeasureError(f"{path}: code must be an integer from 0 to 15, got {code!r}")

    # require every parameter of the model and no other
    parameters = content["parameters"]
    if not isinstance(parameters, dict):
        raise measure.MeasureError(f"{path}: parameters is not an object")
    missing = [name for name in names if name not in parameters]
    unknown = sorted(set(parameters) - set(names))
    if missing:
        raise measure.MeasureError(f"{path}: parameters missing: {', '.join(missing)}")
    if unknown:
        raise measure.MeasureError(f"{path}: parameters not in the model: {', '.join(unknown)}")
    for name in names:
        if not _number(parameters[name]):
            raise measure.MeasureError(f"{path}: parameter {name} is not a finite number ({parameters[name]!r})")
    return content


def header_conditions(path):
    """Return (temp, vdd) that a kit header sets."""
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise measure.MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise measure.MeasureError(f"{path}: cannot read ({error})") from None

    values = []
    for label, pattern in (("temperature", TEMP_LINE), ("vdd", VDD_LINE)):
        found = {float(value) for value in pattern.findall(text)}
        if not found:
            raise measure.MeasureError(f"{path}: the header sets no {label}")
        if len(found) > 1:
            raise measure.MeasureError(f"{path}: the header sets {label} to {sorted(found)}")
        values.append(found.pop())
    return tuple(values)


# Decks

def model_card(parameters):
    lines = [".model prism_model prism_biquad"]
    lines += [f"+ {name}={value!r}" for name, value in parameters.items()]
    return lines


def deck(title, header, osdi, parameters, source, body, extra=()):
    # print 15 digits, because the steps after a source breakpoint are finer than the default resolves
    return [
        f"prism-biquad {title}",
        f".include {header}",
        f".include {os.path.join(ROOT, 'benches', 'sources.spice')}",
        f".include {os.path.join(ROOT, 'benches', 'load.spice')}",
        *model_card(parameters),
        "NDUT iin iout prism_model",
        *extra,
        source,
        ".save i(vload) v(iin)",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"pre_osdi {osdi}",
        "",
        "op",
        "let vpin_op = v(iin)",
        "alter vpin dc = vpin_op",
        "",
        *body,
        ".endc",
        ".end",
        "",
    ]


def section(name, analysis, data_file):
    # the end marker names the plot, so that a failed analysis, which leaves the old plot current, is seen
    return [
        f'echo "section {name} begin"',
        *analysis,
        "let iload = i(vload)",
        f"wrdata {data_file} iload",
        f'echo "section {name} end $curplot"',
        "",
    ]


def prepare_folder(folder):
    """Empty a run folder of an earlier run, so that no stale record is read."""
    if os.path.isdir(folder):
        if not os.path.exists(os.path.join(folder, RUN_MARKER)) and os.listdir(folder):
            raise measure.MeasureError(f"{folder} holds files of something else, will not empty it")
        shutil.rmtree(folder)
    os.makedirs(folder)
    for name, text in ((RUN_MARKER, ""), (".spiceinit", SPICEINIT)):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)


def run_ngspice(folder, name, lines, timeout=NGSPICE_TIMEOUT):
    deck_path = os.path.join(folder, f"{name}.sp")
    with open(deck_path, "w") as handle:
        handle.write("\n".join(lines))

    # run in the run folder so that its .spiceinit and data files are used
    start = clock.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise measure.MeasureError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise measure.MeasureError(f"ngspice timed out on {name} after {timeout} s") from None
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice failed on {name} (exit {result.returncode}), see {folder}/{name}.log")
    log(f"{name}: ngspice took {clock.monotonic() - start:.1f} s")
    return output


def log_sections(output):
    """Split an ngspice log at the section markers; return (errors outside sections, sections)."""
    setup = []
    sections = {}
    current = None
    for line in output.splitlines():
        match = SECTION.match(line.strip())
        if match:
            name, edge, plot = match.groups()
            if edge == "begin":
                sections[name] = {"errors": [], "plot": None}
                current = name
            elif name in sections:
                sections[name]["plot"] = plot
                current = None
            continue
        if ERROR.search(line):
            (sections[current]["errors"] if current else setup).append(line.strip())
    return setup, sections


def section_failures(output, names):
    """Return a reason for every section that did not run cleanly, keyed by section name."""
    setup, sections = log_sections(output)
    if setup:
        return {name: f"ngspice: {setup[0]}" for name in names}
    failures = {}
    plots = {}
    for name in names:
        found = sections.get(name)
        if found is None:
            failures[name] = "ngspice never reached this analysis"
        elif found["errors"]:
            failures[name] = f"ngspice: {found['errors'][0]}"
        elif found["plot"] is None:
            failures[name] = "ngspice stopped inside this analysis"
        elif found["plot"] in plots:
            failures[name] = f"no new plot, the analysis failed ({found['plot']} is from {plots[found['plot']]})"
        if found is not None and found["plot"] is not None:
            plots.setdefault(found["plot"], name)
    return failures


def read_record(folder, name, stop):
    """Read a transient record and check that it runs from 0 to stop."""
    data = measure.read_wrdata(os.path.join(folder, name), ["time", "iload"])
    span = data["time"]
    if abs(span[0]) > 1e-12 * stop or abs(span[-1] - stop) > 1e-6 * stop:
        raise measure.MeasureError(f"{name} spans {span[0]:.6g} s to {span[-1]:.6g} s, expected 0 to {stop:.6g} s")
    return data["time"], data["iload"]


# Measurements

def spectrum(time, signal, freq, periods, points_per_period=SPECTRUM_POINTS):
    """Coherent spectrum of the last whole periods of a record.

    Levels are in dBc against the fundamental. The floor is the median
    level of the bins that are neither DC nor a harmonic, the noise is the
    sum of those bins, and SFDR is taken against the largest bin other than
    DC and the fundamental.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not freq > 0:
        raise measure.MeasureError(f"tone frequency must be positive, got {freq}")
    if periods < 2 or int(periods) != periods:
        raise measure.MeasureError(f"number of periods must be an integer of at least 2, got {periods}")
    if points_per_period < 8 or int(points_per_period) != points_per_period:
        raise measure.MeasureError(f"points per period must be an integer of at least 8, got {points_per_period}")
    periods = int(periods)
    points_per_period = int(points_per_period)
    if len(time) < 3 or len(time) != len(signal):
        raise measure.MeasureError("spectrum record needs at least 3 points and equal lengths")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise measure.MeasureError("spectrum record holds a non-finite value")
    if not np.all(np.diff(time) > 0):
        raise measure.MeasureError("spectrum record time is not strictly rising")

    # resample the last whole periods coherently, as the tone measurement does
    _, amplitude = measure.tone_spectrum(time, signal, freq, periods, points_per_period)
    fundamental = amplitude[periods]
    if not fundamental > 0:
        raise measure.MeasureError(f"no tone at {freq:.6g} Hz in the record")
    power = (amplitude / fundamental) ** 2

    # split the bins into harmonics and the rest
    index = np.arange(len(amplitude))
    harmonic = (index % periods == 0) & (index > 0)
    noise = ~harmonic & (index > 0)
    other = index[(index > 0) & (index != periods)]

    with np.errstate(divide="ignore"):
        level = 10 * np.log10(power)
        harmonics = {order: float(level[order * periods])
                     for order in measure.HARMONICS if order * periods < len(amplitude)}
        thd_power = sum(power[order * periods] for order in measure.HARMONICS if order * periods < len(amplitude))
        spur = other[np.argmax(power[other])]
        figures = {
            "dc": float(amplitude[0]),
            "amplitude": float(fundamental),
            "harmonics_dbc": harmonics,
            "thd_db": float(10 * np.log10(thd_power)),
            "sfdr_db": float(-level[spur]),
            "spur_hz": float(spur * freq / periods),
            "floor_dbc": float(10 * np.log10(np.median(power[noise]))),
            "noise_dbc": float(10 * np.log10(np.sum(power[noise]))),
            "bin_hz": float(freq / periods),
        }
    figures["freq"] = index * freq / periods
    figures["level"] = level
    return figures


def _uniform(time, label):
    time = np.asarray(time, dtype=float)
    if len(time) < 3:
        raise measure.MeasureError(f"{label} needs at least 3 samples")
    if not np.all(np.isfinite(time)):
        raise measure.MeasureError(f"{label} time holds a non-finite value")
    step = np.diff(time)
    if not (step[0] > 0 and np.all(np.abs(step - step[0]) <= 1e-6 * step[0])):
        raise measure.MeasureError(f"{label} time is not evenly spaced and rising")
    return time


def ideal_response(time, signal, f0):
    """Second-order Butterworth low-pass of unity gain at f0, from rest, for a piecewise-linear input."""
    time = _uniform(time, "ideal response")
    signal = np.asarray(signal, dtype=float)
    if len(signal) != len(time) or not np.all(np.isfinite(signal)):
        raise measure.MeasureError("ideal response needs a finite input of the time's length")
    if not (math.isfinite(f0) and f0 > 0):
        raise measure.MeasureError(f"f0 must be positive and finite, got {f0}")
    omega = 2 * math.pi * f0
    system = ([omega**2], [1.0, math.sqrt(2) * omega, omega**2])
    _, response, _ = lti.lsim(system, signal, time - time[0])
    return np.asarray(response, dtype=float)


def record_error(time, output, ideal, bias):
    """Return the error of a record against its ideal.

    The signal is the ideal less the bias. The largest error keeps its sign
    and the time at which it occurs.
    """
    time = _uniform(time, "record")
    output = np.asarray(output, dtype=float)
    ideal = np.asarray(ideal, dtype=float)
    if len(output) != len(time) or len(ideal) != len(time):
        raise measure.MeasureError("record, ideal and time must be of equal length")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(ideal)) and math.isfinite(bias)):
        raise measure.MeasureError("record or ideal holds a non-finite value")

    error = output - ideal
    signal_rms = float(np.sqrt(np.mean((ideal - bias) ** 2)))
    if not signal_rms > 0:
        raise measure.MeasureError("the ideal carries no signal")
    rms = float(np.sqrt(np.mean(error**2)))
    worst = int(np.argmax(np.abs(error)))
    return {
        "rms": rms,
        "signal_rms": signal_rms,
        "rms_pct": 100 * rms / signal_rms,
        "peak": float(error[worst]),
        "peak_time": float(time[worst]),
    }


def worst_tone(tones, key, magnitude=False):
    """Return ((amplitude, freq), value) of the largest value of key among the measured tones."""
    measured = [(place, result[key]) for place, result in tones.items() if "failed" not in result]
    if not measured:
        raise measure.MeasureError(f"no tone was measured, so no worst {key}")
    return max(measured, key=lambda item: abs(item[1]) if magnitude else item[1])


def tone_timing(freq):
    """Return (settling periods, analysed periods, max step) of a tone."""
    settle = max(1, math.ceil(SETTLE * freq - 1e-9))
    analysed = max(2, math.ceil(ANALYSED * freq - 1e-9))
    return settle, analysed, 1 / (freq * STEPS_PER_PERIOD)


def sensor_record(seed=RECORD_SEED):
    """Return (time, sensor current) of the sensor record on a uniform grid."""
    count = int(round(RECORD_STOP / RECORD_STEP)) + 1
    time = np.arange(count) * RECORD_STEP
    rng = np.random.default_rng(seed)

    # filter seeded noise into slow content, faded in from rest
    band = lti.butter(4, SLOW_BAND, fs=1 / RECORD_STEP, output="sos")
    slow = lti.sosfiltfilt(band, rng.standard_normal(count))
    fade = np.where(time < FADE_IN, 0.5 * (1 - np.cos(math.pi * time / FADE_IN)), 1.0)
    slow = SLOW_PEAK * slow * fade / np.max(np.abs(slow * fade))

    # add tones below and above f0 and a step
    tones = sum(amplitude * np.sin(2 * math.pi * freq * time + rng.uniform(0, 2 * math.pi))
                for freq, amplitude in RECORD_TONES)
    content = slow + tones * fade + STEP_SIZE * (time >= STEP_TIME)
    if np.max(np.abs(content)) > SIGNAL_LIMIT:
        raise measure.MeasureError(f"sensor record peaks at {np.max(np.abs(content)):.3g} A")

    # round as the deck writes it, so that both sides see the same samples
    current = np.array([float(f"{value:.10g}") for value in BIAS + content])
    return time, current


# Runs

def run_tones(folder, header, osdi, parameters):
    """Run the ac sweep and every tone in one session; return (ac, tones)."""
    plan = []
    body = section("ac", ["ac dec 50 1k 100meg"], "ac.dat")
    for amplitude in AMPLITUDES:
        for freq in FREQUENCIES:
            settle, analysed, step = tone_timing(freq)
            name = f"tone_{len(plan)}"
            stop = (settle + analysed) / freq
            plan.append((name, amplitude, freq, analysed, stop))
            body += section(name, [
                f"alter @isensor[sin] = [ {BIAS!r} {amplitude!r} {freq!r} ]",
                f"tran {step!r} {stop!r} 0 {step!r}",
            ], f"{name}.dat")

    source = f"isensor vpin iin dc {BIAS!r} ac 1 sin({BIAS!r} {AMPLITUDES[0]!r} {FREQUENCIES[0]!r})"
    log(f"tones: ac sweep and {len(plan)} tones in one ngspice session")
    try:
        output = run_ngspice(folder, "tones", deck("tones on the model", header, osdi, parameters, source, body))
        failures = section_failures(output, ["ac", *[item[0] for item in plan]])
    except measure.MeasureError as error:
        failures = {name: str(error) for name in ["ac", *[item[0] for item in plan]]}

    # read the small-signal response
    ac = {"failed": failures["ac"]} if "ac" in failures else None
    if ac is None:
        try:
            data = measure.read_wrdata(os.path.join(folder, "ac.dat"), ["frequency", "iload", "iload"])
            gain_db, peaking_db, f0 = measure.ac_figures(data["frequency"], data["iload"])
            phase = math.degrees(np.angle(data["iload"][0]))
            if abs(phase) > 10:
                raise measure.MeasureError(f"the load current is {phase:.1f} degrees from the sensor at 1 kHz")
            ac = measure.check_figures({"gain_db": gain_db, "peaking_db": peaking_db, "f0": f0})
            ac["freq"] = data["frequency"]
            ac["gain"] = data["iload"]
            log(f"ac: 1 kHz gain {gain_db:.3f} dB, peaking {peaking_db:.3f} dB, f0 {f0 / 1e3:.1f} kHz")
        except measure.MeasureError as error:
            ac = {"failed": str(error)}

    # measure every tone
    tones = {}
    for name, amplitude, freq, analysed, stop in plan:
        place = (amplitude, freq)
        if name in failures:
            tones[place] = {"failed": failures[name]}
            continue
        try:
            time, current = read_record(folder, f"{name}.dat", stop)
            dc, fundamental, thd_db = measure.tone(time, current, freq, analysed)
            tones[place] = measure.check_figures({
                "dc": dc, "gain_db": measure.gain_db(fundamental, amplitude), "thd_db": thd_db})
            if "failed" not in ac:
                small = float(np.interp(math.log10(freq), np.log10(ac["freq"]), 20 * np.log10(np.abs(ac["gain"]))))
                tones[place]["compression_db"] = tones[place]["gain_db"] - small
            log(f"tone {amplitude * 1e6:g} uA {freq / 1e3:g} kHz: gain {tones[place]['gain_db']:.3f} dB, "
                f"THD {thd_db:.1f} dB")
        except measure.MeasureError as error:
            tones[place] = {"failed": str(error)}
            log(f"tone {amplitude * 1e6:g} uA {freq / 1e3:g} kHz: failed, {error}")
    return ac, tones


def run_spectrum(folder, header, osdi, parameters):
    step = 1 / (SPECTRUM_FREQ * STEPS_PER_PERIOD)
    stop = (SPECTRUM_SETTLE_PERIODS + SPECTRUM_PERIODS) / SPECTRUM_FREQ
    source = f"isensor vpin iin dc {BIAS!r} sin({BIAS!r} {SPECTRUM_AMPLITUDE!r} {SPECTRUM_FREQ!r})"
    body = section("spectrum", [f"tran {step!r} {stop!r} 0 {step!r}"], "spectrum.dat")
    log(f"spectrum: {SPECTRUM_PERIODS} periods at {SPECTRUM_FREQ / 1e3:g} kHz")
    try:
        output = run_ngspice(folder, "spectrum", deck("long spectrum on the model", header, osdi, parameters,
                                                      source, body))
        failures = section_failures(output, ["spectrum"])
        if failures:
            raise measure.MeasureError(failures["spectrum"])
        time, current = read_record(folder, "spectrum.dat", stop)
        result = spectrum(time, current, SPECTRUM_FREQ, SPECTRUM_PERIODS)
        measure.check_figures({key: value for key, value in result.items()
                               if key not in ("harmonics_dbc", "freq", "level")})
        measure.check_figures({f"H{order}": value for order, value in result["harmonics_dbc"].items()})
        result["gain_db"] = measure.gain_db(result["amplitude"], SPECTRUM_AMPLITUDE)
        log(f"spectrum: THD {result['thd_db']:.1f} dB, SFDR {result['sfdr_db']:.1f} dB, "
            f"floor {result['floor_dbc']:.1f} dBc a bin")
        return result
    except measure.MeasureError as error:
        log(f"spectrum: failed, {error}")
        return {"failed": str(error)}


def run_record(folder, header, osdi, parameters, ac):
    time, current = sensor_record()
    log(f"record: {RECORD_STOP * 1e3:g} ms of sensor current, {len(time)} samples")

    # write the sensor current as a piecewise-linear source
    lines = [f"isensor vpin iin dc {BIAS!r} pwl("]
    for first in range(0, len(time), 4):
        pairs = (f"{time[index]:.12g} {current[index]:.10g}" for index in range(first, min(first + 4, len(time))))
        lines.append("+ " + " ".join(pairs))
    lines.append("+ )")
    with open(os.path.join(folder, "record_source.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")

    body = section("record", [f"tran {RECORD_STEP!r} {RECORD_STOP!r} 0 {RECORD_STEP!r}"], "record.dat")
    try:
        output = run_ngspice(folder, "record", deck("sensor record on the model", header, osdi, parameters,
                                                    ".include record_source.spice", body))
        failures = section_failures(output, ["record"])
        if failures:
            raise measure.MeasureError(failures["record"])
        if "failed" in ac:
            raise measure.MeasureError("the ideal response needs the model's f0, and the ac sweep failed")
        sim_time, sim_current = read_record(folder, "record.dat", RECORD_STOP)

        # every sample is a breakpoint of the source, so the simulator lands on it
        output_current = np.interp(time, sim_time, sim_current)
        shape = ideal_response(time, current - BIAS, ac["f0"])
        dc = float(output_current[0])
        gain = 10 ** (ac["gain_db"] / 20)
        scaled = dc + gain * shape

        # low-pass both sides without phase shift for the error below f0
        band = lti.butter(4, ac["f0"], fs=1 / RECORD_STEP, output="sos")
        rows = {
            "unity": record_error(time, output_current, BIAS + shape, BIAS),
            "scaled": record_error(time, output_current, scaled, dc),
            "below_f0": record_error(time, lti.sosfiltfilt(band, output_current - dc) + dc,
                                     lti.sosfiltfilt(band, scaled - dc) + dc, dc),
        }
        for label, row in rows.items():
            measure.check_figures({f"{label} {key}": value for key, value in row.items()})
        log(f"record: rms error {rows['unity']['rms'] * 1e9:.2f} nA against the unity-gain ideal, "
            f"{rows['scaled']['rms'] * 1e9:.2f} nA against the scaled one, "
            f"{rows['below_f0']['rms'] * 1e9:.2f} nA below f0")
        error = output_current - scaled
        return {"rows": rows, "time": time, "input": current, "output": output_current, "error": error,
                "error_below_f0": lti.sosfiltfilt(band, error), "dc": dc, "gain": gain}
    except measure.MeasureError as error:
        log(f"record: failed, {error}")
        return {"failed": str(error)}


# Plots

def _figure(rows=1, columns=1, sharex=False):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(rows, columns, figsize=FIGURE_SIZE, sharex=sharex)
    return plt, figure, axes


def _save(plt, figure, path, run_label):
    figure.text(0.99, 0.01, f"Verilog-A model, {run_label}", ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=FIGURE_DPI)
    plt.close(figure)
    size = os.path.getsize(path)
    if size > FIGURE_LIMIT:
        raise measure.MeasureError(f"{path} is {size} bytes, over {FIGURE_LIMIT}")
    log(f"wrote {relative(path)} ({size // 1000} kB)")


def plot_linearity(path, ac, tones, run_label):
    plt, figure, (gain_axis, thd_axis) = _figure(1, 2)
    for amplitude in AMPLITUDES:
        points = [(freq, tones[(amplitude, freq)]) for freq in FREQUENCIES if "failed" not in tones[(amplitude, freq)]]
        if not points:
            continue
        freqs = [freq for freq, _ in points]
        label = f"{amplitude * 1e6:g} uA"
        gain_axis.semilogx(freqs, [result["gain_db"] for _, result in points], "o-", markersize=3, label=label)
        thd_axis.semilogx(freqs, [result["thd_db"] for _, result in points], "o-", markersize=3, label=label)
    if "failed" not in ac:
        inside = (ac["freq"] >= FREQUENCIES[0] / 2) & (ac["freq"] <= FREQUENCIES[-1] * 1.2)
        gain_axis.semilogx(ac["freq"][inside], 20 * np.log10(np.abs(ac["gain"][inside])), "k:", linewidth=1,
                           label="ac")
    gain_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_ylabel("tone gain (dB)")
    thd_axis.set_xlabel("frequency (Hz)")
    thd_axis.set_ylabel("THD (dB)")
    for axis in (gain_axis, thd_axis):
        if axis.get_legend_handles_labels()[0]:
            axis.legend(fontsize=6)
        axis.grid(True, which="both", alpha=0.3)
        axis.tick_params(labelsize=7)
    _save(plt, figure, path, run_label)


def plot_spectrum(path, result, run_label):
    plt, figure, axis = _figure()
    shown = (result["freq"] > 0) & np.isfinite(result["level"])
    axis.semilogx(result["freq"][shown], result["level"][shown], linewidth=0.5)
    orders = [order for order in range(2, 10) if order * SPECTRUM_FREQ <= result["freq"][-1]]
    axis.plot([order * SPECTRUM_FREQ for order in orders],
              [result["harmonics_dbc"].get(order, np.nan) for order in orders], "rv", markersize=3,
              label="harmonics 2 to 9")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("level (dBc)")
    axis.set_title(f"{SPECTRUM_AMPLITUDE * 1e6:g} uA at {SPECTRUM_FREQ / 1e3:g} kHz, {SPECTRUM_PERIODS} periods",
                   fontsize=8)
    axis.legend(fontsize=6)
    axis.grid(True, which="both", alpha=0.3)
    axis.tick_params(labelsize=7)
    _save(plt, figure, path, run_label)


def envelope(time, values, block):
    """Return (time, lowest, highest) of each block of samples."""
    count = len(values) // block * block
    shaped = np.asarray(values[:count]).reshape(-1, block)
    return time[:count].reshape(-1, block)[:, block // 2], shaped.min(axis=1), shaped.max(axis=1)


def plot_record(path, record, run_label):
    plt, figure, (signal_axis, error_axis) = _figure(2, 1, sharex=True)
    time_us = record["time"] * 1e6

    # draw the fast content as envelopes of 4 us blocks to keep the file small
    block = max(1, int(round(4e-6 / RECORD_STEP)))
    signal_axis.fill_between(*envelope(time_us, (record["input"] - BIAS) * 1e6, block), color="C0",
                             alpha=0.5, linewidth=0, label="sensor")
    signal_axis.fill_between(*envelope(time_us, (record["output"] - record["dc"]) * 1e6, block), color="C1",
                             alpha=0.8, linewidth=0, label="load")
    signal_axis.set_ylabel("signal (uA)")
    signal_axis.legend(fontsize=6, loc="upper left")
    error_axis.fill_between(*envelope(time_us, record["error"] * 1e9, block), color="C3", alpha=0.35,
                            linewidth=0, label="whole")
    error_axis.plot(time_us[::10], record["error_below_f0"][::10] * 1e9, linewidth=0.6, color="k",
                    label="below f0")
    error_axis.legend(fontsize=6, loc="upper left")
    error_axis.set_ylabel("error (nA)")
    error_axis.set_xlabel("time (us)")
    for axis in (signal_axis, error_axis):
        axis.grid(True, alpha=0.3)
        axis.tick_params(labelsize=7)
    _save(plt, figure, path, run_label)


# Document

def _table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return [*lines, rule, ""]


def _khz(freq):
    return f"{freq / 1e3:g} kHz" if freq < 1e6 else f"{freq / 1e6:g} MHz"


def write_doc(path, sources, params, ac, tones, spectrum_result, record, failures):
    corner = params["corner"]
    lines = [
        f".. Generated by model/system.py from {sources['params']} with the header {sources['header']}, "
        f"do not edit. Every figure on this page comes from the Verilog-A model, not from transistors.",
        "",
        "System records on the model",
        "===========================",
        "",
        "The Verilog-A model of the filter runs the records that are too long for the transistor-level "
        "benches: tones over amplitude and frequency, a long output spectrum and a sensor record of "
        f"{RECORD_STOP * 1e3:g} ms. The model sits between the benches' own sensor (10 uA bias, 200 kohm "
        "and 1 pF) and the diode-connected nMOS load, and the load current is measured. The parameters "
        f"are those of ``{sources['params']}``, for corner {corner}, {params['temp']:g} C, {params['vdd']:g} V "
        f"and code {params['code']}, and the decks, logs and records of this run are in ``{sources['run']}``. "
        "You regenerate this page and its plots with ``make system``, which fits the model at tt first.",
        "",
        "Note that these figures check the model and the way the filter's transfer behaves over long "
        "records. They do not replace the rows that the extracted layout is signed off against.",
        "",
        "Small-signal response",
        "---------------------",
        "",
    ]
    if "failed" in ac:
        lines += [f"The ac sweep failed: {ac['failed']}.", ""]
    else:
        lines += _table(["figure", "value"], [
            ["gain at 1 kHz", f"{ac['gain_db']:.3f} dB"],
            ["peaking", f"{ac['peaking_db']:.3f} dB"],
            ["f0 (-3.01 dB from 1 kHz)", f"{ac['f0'] / 1e3:.1f} kHz"],
        ])

    # write the linearity tables
    lines += [
        "Linearity",
        "---------",
        "",
        "Each tone is a sine of the given peak on the 10 uA bias, run in one ngspice session by altering "
        f"the source. It settles for at least {SETTLE * 1e6:g} us and one period, and the last whole periods "
        f"that span at least {ANALYSED * 1e6:g} us (two at the least) are analysed. The gain is that of the "
        "fundamental of the load current over the sensor's peak, and THD covers harmonics 2 to 9. The row "
        "``ac`` gives the small-signal gain at the same frequencies.",
        "",
    ]
    header = ["peak", *[_khz(freq) for freq in FREQUENCIES]]

    def cell(place, key, digits):
        result = tones[place]
        return "failed" if "failed" in result else f"{result[key]:.{digits}f}"

    rows = [[f"{amplitude * 1e6:g} uA", *[cell((amplitude, freq), "gain_db", 2) for freq in FREQUENCIES]]
            for amplitude in AMPLITUDES]
    if "failed" not in ac:
        level = 20 * np.log10(np.abs(ac["gain"]))
        rows.append(["ac", *[f"{np.interp(math.log10(freq), np.log10(ac['freq']), level):.2f}"
                             for freq in FREQUENCIES]])
    lines += ["Tone gain in dB:", "", *_table(header, rows)]
    rows = [[f"{amplitude * 1e6:g} uA", *[cell((amplitude, freq), "thd_db", 1) for freq in FREQUENCIES]]
            for amplitude in AMPLITUDES]
    lines += ["THD in dB:", "", *_table(header, rows)]
    try:
        (amplitude, freq), thd = worst_tone(tones, "thd_db")
        lines.append(f"The worst THD is {thd:.1f} dB, at {amplitude * 1e6:g} uA and {_khz(freq)}.")
        if "failed" not in ac:
            (amplitude, freq), compression = worst_tone(tones, "compression_db", magnitude=True)
            lines[-1] += (f" The tone gain departs from the small-signal gain by at most {compression:+.2f} dB, "
                          f"at {amplitude * 1e6:g} uA and {_khz(freq)}.")
        lines.append("")
    except measure.MeasureError as error:
        lines += [f"No worst tone can be given: {error}.", ""]
    tone_failures = [(place, result["failed"]) for place, result in tones.items() if "failed" in result]
    if tone_failures:
        lines += ["These tones could not be measured:", ""]
        lines += [f"- {amplitude * 1e6:g} uA at {_khz(freq)}: {reason}" for (amplitude, freq), reason in tone_failures]
        lines.append("")
    lines += [
        ".. figure:: plots/system_linearity.png",
        "",
        f"   Tone gain and THD of the load current, from the Verilog-A model ({sources['params']}).",
        "",
    ]

    # write the spectrum table
    settle = SPECTRUM_SETTLE_PERIODS
    lines += [
        "Output spectrum",
        "---------------",
        "",
        f"A tone of {SPECTRUM_AMPLITUDE * 1e6:g} uA peak at {_khz(SPECTRUM_FREQ)} settles for {settle} periods, "
        f"and the next {SPECTRUM_PERIODS} periods are resampled coherently at {SPECTRUM_POINTS} points a period, "
        "so no window is needed. Levels are in dBc against the fundamental. The floor is the median level "
        "of the bins that are neither DC nor a harmonic, so it shows the floor of the numerics, because the "
        "model carries no noise. The noise is the sum of the same bins.",
        "",
    ]
    if "failed" in spectrum_result:
        lines += [f"The spectrum failed: {spectrum_result['failed']}.", ""]
    else:
        result = spectrum_result
        rows = [[f"H{order}", f"{value:.1f} dBc"] for order, value in result["harmonics_dbc"].items()]
        rows += [
            ["fundamental", f"{result['amplitude'] * 1e6:.4f} uA ({result['gain_db']:.3f} dB)"],
            ["THD, H2 to H9", f"{result['thd_db']:.1f} dB"],
            ["SFDR", f"{result['sfdr_db']:.1f} dB (at {_khz(result['spur_hz'])})"],
            ["floor", f"{result['floor_dbc']:.1f} dBc in a {result['bin_hz']:g} Hz bin"],
            ["noise, every other bin", f"{result['noise_dbc']:.1f} dBc"],
        ]
        lines += _table(["figure", "value"], rows)
        lines += [
            ".. figure:: plots/system_spectrum.png",
            "",
            f"   Spectrum of the load current, from the Verilog-A model ({sources['params']}).",
            "",
        ]

    # write the record table
    tone_list = ", ".join(f"{_khz(freq)} at {amplitude * 1e6:g} uA" for freq, amplitude in RECORD_TONES)
    lines += [
        "Sensor record",
        "-------------",
        "",
        f"The sensor current is {RECORD_STOP * 1e3:g} ms of samples {RECORD_STEP * 1e9:g} ns apart, driven as "
        "a piecewise-linear source on the 10 uA bias. It holds slow content (white noise of seed "
        f"{RECORD_SEED}, filtered to {SLOW_BAND / 1e3:g} kHz, {SLOW_PEAK * 1e6:g} uA peak), tones ({tone_list}) "
        f"and a step of {STEP_SIZE * 1e6:g} uA at {STEP_TIME * 1e6:g} us. The slow content and the tones fade "
        f"in over {FADE_IN * 1e6:g} us, so the record starts from rest. The ideal output is a second-order "
        "Butterworth low-pass at the model's f0 from the same samples (scipy.signal.lsim). The error is "
        "given against the unity-gain ideal on the 10 uA bias, and against the ideal scaled to the model's "
        "1 kHz gain on the model's DC output, which leaves the error of the shape alone. The last row low-passes "
        "the load current and the scaled ideal at f0 (fourth order, forward and backward, so without phase "
        "shift) and gives the error of the content below f0. The signal is the ideal less its bias.",
        "",
    ]
    if "failed" in record:
        lines += [f"The record failed: {record['failed']}.", ""]
    else:
        lines += [f"The load current at rest is {record['dc'] * 1e6:.4f} uA, so most of the error against the "
                  f"unity-gain ideal is the systematic output offset of {(record['dc'] - 10e-6) * 1e9:+.0f} nA "
                  "that the model carries from the block runs.", ""]
        rows = []
        for label, title in (("unity", "unity gain, 10 uA"), ("scaled", "1 kHz gain, model DC"),
                             ("below_f0", "the same, below f0")):
            row = record["rows"][label]
            rows.append([title, f"{row['rms'] * 1e9:.2f}", f"{row['signal_rms'] * 1e6:.3f}",
                         f"{row['rms_pct']:.3f}", f"{row['peak'] * 1e9:+.1f}", f"{row['peak_time'] * 1e6:.2f}"])
        lines += _table(["ideal", "rms error (nA)", "signal rms (uA)", "error (%)", "largest error (nA)",
                         "at (us)"], rows)
        lines += [
            ".. figure:: plots/system_record.png",
            "",
            "   Sensor current and load current less their DC, and the error against the scaled ideal, "
            "whole and below f0, "
            f"from the Verilog-A model ({sources['params']}).",
            "",
        ]

    if failures:
        lines += ["Failures", "--------", "", "The run ended with these failures:", ""]
        lines += [f"- {what}: {reason}" for what, reason in failures]
        lines.append("")

    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    log(f"wrote {relative(path)}")


# Main

def main():
    parser = argparse.ArgumentParser(description="Long records of the filter's Verilog-A model.")
    parser.add_argument("--params", required=True, help="model_params.json of the model bench")
    parser.add_argument("--header", required=True, help="kit header of the same run")
    parser.add_argument("--osdi", default=os.path.join(ROOT, "build", "model", "prism_biquad.osdi"))
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "system"), help="run folder")
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc", "system.rst"))
    parser.add_argument("--plots", default=os.path.join(ROOT, "doc", "plots"))
    args = parser.parse_args()
    start = clock.monotonic()

    # check the inputs before anything runs
    try:
        params = read_params(args.params, va_parameters())
        temp, vdd = header_conditions(args.header)
        if abs(temp - params["temp"]) > 1e-6 or abs(vdd - params["vdd"]) > 1e-6:
            raise measure.MeasureError(
                f"the header runs at {temp:g} C and {vdd:g} V, the params file at {params['temp']:g} C "
                f"and {params['vdd']:g} V")
        if not os.path.isfile(args.osdi):
            raise measure.MeasureError(f"{args.osdi}: file not found, run make model")
        if shutil.which("ngspice") is None:
            raise measure.MeasureError("ngspice is not installed")
        for folder in (os.path.dirname(os.path.abspath(args.doc)), args.plots):
            if not os.path.isdir(folder):
                raise measure.MeasureError(f"{folder}: folder not found")
        prepare_folder(os.path.abspath(args.run))
    except measure.MeasureError as error:
        log(f"error: {error}")
        return 1
    args.run = os.path.abspath(args.run)
    header = os.path.abspath(args.header)
    osdi = os.path.abspath(args.osdi)
    parameters = params["parameters"]
    sources = {"params": relative(args.params), "header": relative(args.header), "run": relative(args.run)}
    run_label = f"{sources['params']}, {params['corner']}"
    log(f"model parameters from {sources['params']}, corner {params['corner']}, {temp:g} C, {vdd:g} V")

    # simulate and measure
    ac, tones = run_tones(args.run, header, osdi, parameters)
    spectrum_result = run_spectrum(args.run, header, osdi, parameters)
    record = run_record(args.run, header, osdi, parameters, ac)

    failures = []
    if "failed" in ac:
        failures.append(("ac sweep", ac["failed"]))
    failures += [(f"tone {amplitude * 1e6:g} uA at {_khz(freq)}", result["failed"])
                 for (amplitude, freq), result in tones.items() if "failed" in result]
    if "failed" in spectrum_result:
        failures.append(("spectrum", spectrum_result["failed"]))
    if "failed" in record:
        failures.append(("sensor record", record["failed"]))

    # write the plots and the document
    plots = {name: os.path.join(args.plots, f"system_{name}.png") for name in ("linearity", "spectrum", "record")}
    try:
        plot_linearity(plots["linearity"], ac, tones, run_label)
        for name, result, plot in (("spectrum", spectrum_result, plot_spectrum), ("record", record, plot_record)):
            # drop the plot of an earlier run rather than leave it beside a failed result
            if "failed" in result:
                if os.path.exists(plots[name]):
                    os.remove(plots[name])
            else:
                plot(plots[name], result, run_label)
    except (measure.MeasureError, OSError) as error:
        failures.append(("plots", str(error)))
    write_doc(args.doc, sources, params, ac, tones, spectrum_result, record, failures)

    log(f"done in {clock.monotonic() - start:.0f} s")
    if failures:
        for what, reason in failures:
            log(f"error: {what}: {reason}")
        log(f"error: {len(failures)} results failed, see {relative(args.doc)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
