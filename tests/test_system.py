# System record tests

import json
import math
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path[:0] = [str(MODEL), str(ROOT / "benches")]

import system  # noqa: E402
from measure import MeasureError  # noqa: E402


def progress(message):
    print(f"test_system: {message}", file=sys.stderr)


# Signal builders

def tone_signal(time, freq, amplitude, harmonics=(), spurs=()):
    """Bias plus a tone, harmonics given as (order, dBc) and spurs as (freq, dBc)."""
    phase = 2 * math.pi * freq * time
    current = 10e-6 + amplitude * np.sin(phase + 0.4)
    for order, level in harmonics:
        current += amplitude * 10 ** (level / 20) * np.cos(order * phase - 0.7)
    for spur_freq, level in spurs:
        current += amplitude * 10 ** (level / 20) * np.sin(2 * math.pi * spur_freq * time + 1.3)
    return current


def settled_record(freq=100e3, periods=50, points=256, settle=3, **content):
    """Uniform record whose last periods fall on the resampling grid, with junk in the settling periods."""
    time = np.arange((settle + periods) * points + 1) / (freq * points)
    current = tone_signal(time, freq, 5e-6, **content)
    early = time < settle / freq
    current[early] += 3e-6 * np.sin(2 * math.pi * 0.37 * freq * time[early]) + 2e-6
    return time, current


def jittered_grid(stop, mean_step, seed=3):
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.4, 1.6, size=int(1.2 * stop / mean_step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


# Inputs

def test_default_params_hold_every_default_of_the_model():
    progress("default params against the Verilog-A defaults")
    names = system.va_parameters()
    params = system.read_params(CASES / "model_params_default.json", names)
    text = (ROOT / "model" / "prism_biquad.va").read_text()
    defaults = dict(re.findall(r"parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)", text))
    assert list(params["parameters"]) == names
    assert {name: float(value) for name, value in defaults.items()} == params["parameters"]
    assert (params["corner"], params["temp"], params["vdd"], params["code"]) == ("tt", 27.0, 3.3, 7)


@pytest.mark.parametrize("case, message", [
    ("model_params_missing.json", "parameters missing: c2"),
    ("model_params_unknown.json", "not in the model: c3"),
    ("model_params_garbled.json", "cannot read"),
    ("model_params_nan.json", "gm1 is not a finite number"),
    ("model_params_absent.json", "file not found"),
])
def test_bad_params_fail(case, message):
    progress(f"params case {case}")
    with pytest.raises(MeasureError, match=message):
        system.read_params(CASES / case, system.va_parameters())


def test_params_need_corner_and_conditions(tmp_path):
    progress("params without conditions")
    content = json.loads((CASES / "model_params_default.json").read_text())
    for key, value in (("vdd", "3.3"), ("code", 16), ("corner", "")):
        broken = dict(content, **{key: value})
        path = tmp_path / f"{key}.json"
        path.write_text(json.dumps(broken))
        with pytest.raises(MeasureError):
            system.read_params(path, system.va_parameters())
    del content["temp"]
    path = tmp_path / "no_temp.json"
    path.write_text(json.dumps(content))
    with pytest.raises(MeasureError, match="temp"):
        system.read_params(path, system.va_parameters())


def test_header_conditions():
    progress("header conditions")
    assert system.header_conditions(CASES / "system_header.spice") == (27.0, 3.3)
    with pytest.raises(MeasureError, match="no temperature"):
        system.header_conditions(CASES / "system_header_no_temp.spice")
    with pytest.raises(MeasureError, match="not found"):
        system.header_conditions(CASES / "system_header_absent.spice")


def test_header_with_two_temperatures_fails(tmp_path):
    progress("header with two temperatures")
    path = tmp_path / "header.spice"
    path.write_text((CASES / "system_header.spice").read_text() + ".option temp=125\n")
    with pytest.raises(MeasureError, match="temperature"):
        system.header_conditions(path)


# Decks

def test_deck_holds_the_model_card_and_one_thread():
    progress("deck text")
    params = system.read_params(CASES / "model_params_default.json", system.va_parameters())
    lines = system.deck("check", "/h.spice", "/m.osdi", params["parameters"], "isensor vpin iin dc 10u",
                        system.section("tone_0", ["tran 1n 1u"], "tone_0.dat"))
    card = [line for line in lines if line.startswith("+ ")]
    assert card == [f"+ {name}={value!r}" for name, value in params["parameters"].items()]
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    assert "pre_osdi /m.osdi" in lines
    assert lines.index("alter vpin dc = vpin_op") < lines.index('echo "section tone_0 begin"')
    assert lines.index("wrdata tone_0.dat iload") < lines.index('echo "section tone_0 end $curplot"')


def test_section_failures():
    progress("ngspice log sections")
    output = (CASES / "system_sections.log").read_text()
    names = ["ac", "tone_0", "tone_1", "tone_2", "tone_3", "tone_4", "tone_5"]
    failures = system.section_failures(output, names)
    assert set(failures) == {"tone_1", "tone_3", "tone_4", "tone_5"}
    assert "Timestep too small" in failures["tone_1"]
    assert "i(vload)" in failures["tone_3"]
    assert "stopped" in failures["tone_4"]
    assert "never reached" in failures["tone_5"]


def test_repeated_plot_fails_the_later_section():
    progress("repeated plot name")
    output = "\n".join(["section a begin", "section a end tran1", "section b begin", "section b end tran1"])
    assert set(system.section_failures(output, ["a", "b"])) == {"b"}
    output = "\n".join(["section b begin", "section b end tran1", "section a begin", "section a end tran1"])
    assert set(system.section_failures(output, ["b", "a"])) == {"a"}


def test_setup_error_fails_every_section():
    progress("error before the sections")
    failures = system.section_failures((CASES / "system_setup_error.log").read_text(), ["ac", "tone_0"])
    assert set(failures) == {"ac", "tone_0"}
    assert all("unknown model type" in reason for reason in failures.values())


# Spectrum

def test_spectrum_known_harmonics_spur_and_noise():
    progress("spectrum with a known answer")
    freq, periods, points = 100e3, 50, 256
    time, current = settled_record(freq, periods, points, harmonics=((2, -50), (3, -62)), spurs=((2.5 * freq, -70),))
    sigma = 5e-6 * 10 ** (-90 / 20) / math.sqrt(2)
    current += sigma * np.random.default_rng(5).standard_normal(len(current))
    result = system.spectrum(time, current, freq, periods, points)

    assert result["amplitude"] == pytest.approx(5e-6, rel=1e-4)
    assert result["dc"] == pytest.approx(10e-6, rel=1e-4)
    assert result["harmonics_dbc"][2] == pytest.approx(-50, abs=0.05)
    assert result["harmonics_dbc"][3] == pytest.approx(-62, abs=0.05)
    assert result["harmonics_dbc"][4] < -95
    thd = 10 * math.log10(10 ** -5 + 10 ** -6.2)
    assert result["thd_db"] == pytest.approx(thd, abs=0.05)
    assert result["sfdr_db"] == pytest.approx(50, abs=0.05)
    assert result["spur_hz"] == pytest.approx(2 * freq)
    assert result["bin_hz"] == pytest.approx(freq / periods)

    # white noise of -90 dBc in all, the spur adds -70 dBc to the sum
    noise = 10 * math.log10(10 ** -9 + 10 ** -7)
    assert result["noise_dbc"] == pytest.approx(noise, abs=0.2)
    bins = periods * points // 2
    floor = 10 * math.log10(math.log(2) * 10 ** -9 / bins)
    assert result["floor_dbc"] == pytest.approx(floor, abs=0.3)


def test_spectrum_sfdr_takes_the_larger_spur_in_either_order():
    progress("SFDR, harmonic against spur")
    freq = 100e3
    time, current = settled_record(freq, harmonics=((2, -50),), spurs=((2.5 * freq, -45),))
    result = system.spectrum(time, current, freq, 50)
    assert result["sfdr_db"] == pytest.approx(45, abs=0.05)
    assert result["spur_hz"] == pytest.approx(2.5 * freq)

    time, current = settled_record(freq, harmonics=((3, -45),), spurs=((1.5 * freq, -50),))
    result = system.spectrum(time, current, freq, 50)
    assert result["sfdr_db"] == pytest.approx(45, abs=0.05)
    assert result["spur_hz"] == pytest.approx(3 * freq)


def test_spectrum_on_a_simulator_grid():
    progress("spectrum on a jittered grid")
    freq = 100e3
    time = jittered_grid(60 / freq, 1 / (400 * freq))
    current = tone_signal(time, freq, 5e-6, harmonics=((2, -44), (3, -65)))
    result = system.spectrum(time, current, freq, 50)
    assert result["harmonics_dbc"][2] == pytest.approx(-44, abs=0.05)
    assert result["harmonics_dbc"][3] == pytest.approx(-65, abs=0.1)
    assert result["floor_dbc"] < -140


@pytest.mark.parametrize("change, message", [
    ("short", "shorter than"),
    ("nan", "non-finite"),
    ("periods", "integer"),
    ("silent", "no tone"),
    ("lengths", "equal lengths"),
    ("falling", "not strictly rising"),
])
def test_spectrum_bad_input_fails(change, message):
    progress(f"spectrum input {change}")
    freq, periods = 100e3, 50
    time, current = settled_record(freq, periods)
    if change == "short":
        periods = 60
    elif change == "nan":
        current[-10] = math.nan
    elif change == "periods":
        periods = 49.5
    elif change == "silent":
        current = np.full_like(current, 10e-6)
    elif change == "lengths":
        current = current[:-1]
    elif change == "falling":
        time[100], time[101] = time[101], time[100]
    with pytest.raises(MeasureError, match=message):
        system.spectrum(time, current, freq, periods)


# Ideal response and record error

def test_ideal_response_is_butterworth_at_f0():
    progress("ideal response at f0 and 2 f0")
    f0 = 1e6
    time = np.arange(40001) * 1e-9
    above = 180 - math.degrees(math.atan(2 * math.sqrt(2) / 3))
    for freq, gain, lag in ((f0, 1 / math.sqrt(2), 90.0), (2 * f0, 1 / math.sqrt(17), above)):
        response = system.ideal_response(time, np.sin(2 * math.pi * freq * time), f0)
        last = time >= time[-1] - 10 / freq
        phasor = 2 * np.mean(response[last] * np.exp(-2j * math.pi * freq * time[last]))
        assert abs(phasor) == pytest.approx(gain, rel=2e-3)
        # a sine is the phasor's imaginary part, so its lag is read against -90 degrees
        assert (-90 - math.degrees(np.angle(phasor))) % 360 == pytest.approx(lag, abs=0.5)

    step = system.ideal_response(time, np.where(time >= 1e-6, 1.0, 0.0), f0)
    assert step[0] == 0
    assert step[-1] == pytest.approx(1.0, abs=1e-6)
    # Butterworth overshoot is 4.3 %
    assert np.max(step) == pytest.approx(1.0432, abs=1e-3)


def test_ideal_response_bad_input_fails():
    progress("ideal response inputs")
    time = np.arange(100) * 1e-8
    with pytest.raises(MeasureError, match="evenly"):
        system.ideal_response(np.append(time, time[-1] + 3e-8), np.zeros(101), 1e6)
    with pytest.raises(MeasureError, match="finite"):
        system.ideal_response(time, np.full(100, math.nan), 1e6)
    with pytest.raises(MeasureError, match="f0"):
        system.ideal_response(time, np.zeros(100), 0.0)


def test_record_error_known_answer():
    progress("record error with a known answer")
    time = np.arange(100000) * 1e-8
    ideal = 10e-6 + 2e-6 * np.sin(2 * math.pi * 10e3 * time)
    output = ideal + 10e-9 * np.sin(2 * math.pi * 300e3 * time)
    result = system.record_error(time, output, ideal, 10e-6)
    assert result["rms"] == pytest.approx(10e-9 / math.sqrt(2), rel=1e-3)
    assert result["signal_rms"] == pytest.approx(2e-6 / math.sqrt(2), rel=1e-3)
    assert result["rms_pct"] == pytest.approx(0.5, rel=1e-3)
    assert abs(result["peak"]) == pytest.approx(10e-9, rel=1e-3)

    # a DC error counts and keeps its sign
    result = system.record_error(time, ideal - 30e-9, ideal, 10e-6)
    assert result["rms"] == pytest.approx(30e-9, rel=1e-9)
    assert result["peak"] == pytest.approx(-30e-9, rel=1e-9)


@pytest.mark.parametrize("first, second", [(30e-9, -40e-9), (-40e-9, 30e-9), (40e-9, -30e-9), (-30e-9, 40e-9)])
def test_record_error_largest_keeps_sign_and_time(first, second):
    progress(f"largest error {first:+.0e} then {second:+.0e}")
    time = np.arange(1000) * 1e-8
    ideal = 10e-6 + 1e-6 * np.sin(2 * math.pi * 100e3 * time)
    output = ideal.copy()
    output[200] += first
    output[700] += second
    result = system.record_error(time, output, ideal, 10e-6)
    index = 200 if abs(first) > abs(second) else 700
    assert result["peak"] == pytest.approx(first if index == 200 else second, rel=1e-6)
    assert result["peak_time"] == pytest.approx(time[index])


def test_record_error_bad_input_fails():
    progress("record error inputs")
    time = np.arange(100) * 1e-8
    ideal = 10e-6 + 1e-6 * np.sin(2 * math.pi * 1e6 * time)
    with pytest.raises(MeasureError, match="equal length"):
        system.record_error(time, ideal[:-1], ideal, 10e-6)
    with pytest.raises(MeasureError, match="non-finite"):
        system.record_error(time, np.where(time > 5e-7, math.nan, ideal), ideal, 10e-6)
    with pytest.raises(MeasureError, match="no signal"):
        system.record_error(time, ideal, np.full(100, 10e-6), 10e-6)
    jittered = time.copy()
    jittered[50] += 3e-9
    with pytest.raises(MeasureError, match="evenly"):
        system.record_error(jittered, ideal, ideal, 10e-6)


# Tones

@pytest.mark.parametrize("values", [(-40.0, -35.0), (-35.0, -40.0)])
def test_worst_tone_in_either_order(values):
    progress(f"worst THD of {values}")
    tones = {(5e-6, 10e3): {"thd_db": values[0]}, (5e-6, 1e6): {"thd_db": values[1]},
             (8e-6, 1e6): {"failed": "no record"}}
    place, value = system.worst_tone(tones, "thd_db")
    assert value == -35.0
    assert place == ((5e-6, 10e3) if values[0] == -35.0 else (5e-6, 1e6))


@pytest.mark.parametrize("values", [(0.05, -0.07), (-0.07, 0.05)])
def test_worst_departure_keeps_its_sign(values):
    progress(f"worst departure of {values}")
    tones = {(1e-6, 10e3): {"compression_db": values[0]}, (8e-6, 1e6): {"compression_db": values[1]}}
    assert system.worst_tone(tones, "compression_db", magnitude=True)[1] == -0.07
    assert system.worst_tone(tones, "compression_db")[1] == 0.05


def test_worst_tone_without_measured_tones_fails():
    progress("worst of failed tones")
    with pytest.raises(MeasureError, match="no tone"):
        system.worst_tone({(1e-6, 10e3): {"failed": "ngspice"}}, "thd_db")


@pytest.mark.parametrize("freq", system.FREQUENCIES)
def test_tone_timing_settles_in_whole_periods(freq):
    settle, analysed, step = system.tone_timing(freq)
    assert isinstance(settle, int) and isinstance(analysed, int)
    assert settle / freq >= system.SETTLE * (1 - 1e-9) and settle >= 1
    assert analysed / freq >= system.ANALYSED * (1 - 1e-9) and analysed >= 2
    assert step == pytest.approx(1 / (freq * system.STEPS_PER_PERIOD))


# Sensor record

def test_sensor_record_is_seeded_and_within_range():
    progress("sensor record content")
    time, current = system.sensor_record()
    again = system.sensor_record()[1]
    other = system.sensor_record(seed=system.RECORD_SEED + 1)[1]
    assert np.array_equal(current, again)
    assert not np.array_equal(current, other)
    assert time[0] == 0 and time[-1] == pytest.approx(system.RECORD_STOP)
    assert np.allclose(np.diff(time), system.RECORD_STEP)
    assert current[0] == system.BIAS
    assert np.max(np.abs(current - system.BIAS)) <= system.SIGNAL_LIMIT
    # the tones move between samples too, so the jump is taken against its neighbours
    step = np.searchsorted(time, system.STEP_TIME)
    change = np.diff(current)
    jump = change[step - 1] - (change[step - 2] + change[step]) / 2
    assert jump == pytest.approx(system.STEP_SIZE, abs=0.15e-6)


# Script

@pytest.mark.parametrize("params, header, message", [
    ("model_params_absent.json", "system_header.spice", "file not found"),
    ("model_params_missing.json", "system_header.spice", "parameters missing"),
    ("model_params_default.json", "system_header_no_temp.spice", "no temperature"),
])
def test_script_stops_on_bad_input(tmp_path, params, header, message):
    progress(f"script on {params} and {header}")
    result = subprocess.run(
        [sys.executable, str(MODEL / "system.py"), "--params", str(CASES / params), "--header",
         str(CASES / header), "--run", str(tmp_path / "run"), "--doc", str(tmp_path / "system.rst"),
         "--plots", str(tmp_path)],
        capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "system.rst").exists()
    assert not (tmp_path / "run").exists()
