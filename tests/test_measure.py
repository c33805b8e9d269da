# Measurement library tests

import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(BENCHES))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


# Signal builders

def jittered_grid(stop, mean_step, seed=1, start=0.0):
    """Rising time grid with steps spread between 0.4 and 1.6 of mean_step."""
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.4, 1.6, size=int(1.2 * (stop - start) / mean_step) + 10)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def lowpass(freq, f0, q, gain=1.0):
    s = 1j * freq / f0
    return gain / (s * s + s / q + 1)


def ac_grid():
    return np.logspace(2, 8, 6 * 50 + 1)


def write_wrdata(path, names, columns):
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value:15.8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_ac(path, freq, gain):
    gain = np.asarray(gain, dtype=complex)
    return write_wrdata(path, ["frequency", "iload", "iload"], [freq, gain.real, gain.imag])


def write_tran(path, time, current):
    return write_wrdata(path, ["time", "iload"], [time, current])


def tone_record(gain_db=-0.3, seed=1):
    """10 uA bias plus a 100 kHz tone with a -40 dB 2nd and a -46 dB 3rd harmonic.

    The first 5 periods carry a different amplitude and a decaying offset, so
    a window that reaches into them shows up as a wrong gain.
    """
    freq = 100e3
    amplitude = 5e-6 * 10 ** (gain_db / 20)
    time = jittered_grid(15 / freq, 1 / (60 * freq), seed=seed)
    phase = 2 * math.pi * freq * time
    current = (10e-6 + amplitude * np.sin(phase + 0.3)
               + amplitude * 10 ** (-40 / 20) * np.sin(2 * phase + 1.1)
               + amplitude * 10 ** (-46 / 20) * np.cos(3 * phase - 0.4))
    early = time < 5 / freq
    current[early] += 2e-6 * np.sin(phase[early]) + 3e-6 * np.exp(-time[early] * freq)
    return time, current


KNOWN_THD_DB = 10 * math.log10(10 ** (-40 / 10) + 10 ** (-46 / 10))


def ring_record(step=1e-6, initial=10e-6, tau=0.4e-6, ring_hz=2e6, seed=2):
    """Step at 20 us followed by an exponentially decaying ring."""
    step_time = 20e-6
    time = jittered_grid(60e-6, 5e-9, seed=seed)
    after = np.clip(time - step_time, 0, None)
    response = 1 - np.exp(-after / tau) * np.cos(2 * math.pi * ring_hz * after)
    current = initial + step * np.where(time >= step_time, response, 0.0)
    return time, current, step_time


def ring_settle(tau, ring_hz, fraction=0.01):
    """Last time exp(-t/tau)|cos(w t)| reaches fraction, found on a fine grid."""
    envelope_end = tau * math.log(1 / fraction)
    t = np.linspace(0, envelope_end, 2_000_001)
    outside = np.flatnonzero(np.exp(-t / tau) * np.abs(np.cos(2 * math.pi * ring_hz * t)) > fraction)
    return t[outside[-1]]


# Data files

def test_read_tran(tmp_path):
    time = np.array([0.0, 1e-9, 3e-9, 7e-9])
    current = np.array([5e-7, 6e-7, -1e-7, 2e-7])
    data = measure.read_wrdata(write_tran(tmp_path / "tran.dat", time, current), ["time", "iload"])
    assert sorted(data) == ["iload", "time"]
    np.testing.assert_allclose(data["time"], time)
    np.testing.assert_allclose(data["iload"], current)


def test_read_ac_complex():
    data = measure.read_wrdata(CASES / "ac_sample.dat", ["frequency", "iload", "iload"])
    assert np.iscomplexobj(data["iload"])
    assert data["frequency"][1] == 1e3
    assert data["iload"][1] == pytest.approx(4.99995065e-01 - 1.57078082e-03j)
    assert len(data["frequency"]) == 6


BAD_FILES = {
    "missing": None,
    "empty": "",
    "blank": "\n  \n",
    "header_only": " time            iload\n",
    "one_row": " time            iload\n 0.0 1e-6\n",
    "wrong_header": " time            v(out)\n 0.0 1e-6\n 1e-9 2e-6\n",
    "extra_column": " time            iload\n 0.0 1e-6 3.0\n 1e-9 2e-6 3.0\n",
    "short_row": " time            iload\n 0.0 1e-6\n 1e-9\n",
    "non_numeric": " time            iload\n 0.0 1e-6\n 1e-9 abc\n",
    "nan": " time            iload\n 0.0 1e-6\n 1e-9 nan\n",
    "inf": " time            iload\n 0.0 1e-6\n 1e-9 inf\n",
    "falling_time": " time            iload\n 1e-9 1e-6\n 0.0 2e-6\n 2e-9 2e-6\n",
    "repeated_time": " time            iload\n 0.0 1e-6\n 1e-9 2e-6\n 1e-9 2e-6\n",
}


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_read_rejects(tmp_path, case):
    path = tmp_path / "tran.dat"
    if BAD_FILES[case] is not None:
        path.write_text(BAD_FILES[case])
    with pytest.raises(MeasureError) as error:
        measure.read_wrdata(path, ["time", "iload"])
    print(f"{case}: {error.value}")


@pytest.mark.parametrize("name", ["ac_wrong_header.dat", "ac_two_columns.dat", "ac_garbled.dat"])
def test_read_rejects_cases(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name, ["frequency", "iload", "iload"])


# Tone analysis

@pytest.mark.parametrize("known_gain_db", [-0.3, 0.25])
def test_tone_gain_and_thd(known_gain_db):
    time, current = tone_record(known_gain_db)
    dc, amplitude, thd_db = measure.tone(time, current, 100e3, 10)
    gain = measure.gain_db(amplitude, 5e-6)
    print(f"gain {gain:.4f} dB, THD {thd_db:.3f} dB (known {KNOWN_THD_DB:.3f} dB)")
    assert dc == pytest.approx(10e-6, rel=1e-4)
    assert gain == pytest.approx(known_gain_db, abs=0.01)
    assert thd_db == pytest.approx(KNOWN_THD_DB, abs=0.2)


def test_tone_pure_sine_has_low_thd():
    time = jittered_grid(60e-6, 1 / 6e6, seed=3)
    _, amplitude, thd_db = measure.tone(time, 2e-6 * np.cos(2 * math.pi * 100e3 * time), 100e3, 5)
    assert amplitude == pytest.approx(2e-6, rel=1e-4)
    assert thd_db < -80


def test_tone_window_too_long():
    time, current = tone_record()
    with pytest.raises(MeasureError):
        measure.tone(time, current, 100e3, 16)


def test_tone_rejects_bad_arguments():
    time, current = tone_record()
    for freq, periods in [(0.0, 10), (-100e3, 10), (100e3, 0), (100e3, 2.5)]:
        with pytest.raises(MeasureError):
            measure.tone(time, current, freq, periods)


def test_gain_db_sign_and_scale():
    assert measure.gain_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert measure.gain_db(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(MeasureError):
        measure.gain_db(0.0, 1.0)


# AC response

def test_ac_butterworth():
    freq = ac_grid()
    dc_gain_db, peaking_db, f0_hz = measure.ac_figures(freq, lowpass(freq, 1e6, 0.707))
    print(f"dc {dc_gain_db:.4f} dB, peaking {peaking_db:.4f} dB, f0 {f0_hz / 1e3:.2f} kHz")
    assert dc_gain_db == pytest.approx(0.0, abs=1e-4)
    assert peaking_db == pytest.approx(0.0, abs=1e-3)
    assert peaking_db >= 0
    assert f0_hz == pytest.approx(1e6, rel=0.005)


@pytest.mark.parametrize("gain", [0.9, 1.1])
def test_ac_scaled_gain_and_other_f0(gain):
    freq = ac_grid()
    dc_gain_db, _, f0_hz = measure.ac_figures(freq, lowpass(freq, 2.5e6, 1 / math.sqrt(2), gain))
    assert dc_gain_db == pytest.approx(20 * math.log10(gain), abs=1e-3)
    assert f0_hz == pytest.approx(2.5e6, rel=0.005)


def test_ac_peaking():
    freq = ac_grid()
    known = 20 * math.log10(1 / math.sqrt(1 - 1 / 4))
    _, peaking_db, f0_hz = measure.ac_figures(freq, lowpass(freq, 1e6, 1.0))
    print(f"peaking {peaking_db:.4f} dB (known {known:.4f} dB), f0 {f0_hz / 1e3:.2f} kHz")
    assert peaking_db == pytest.approx(1.25, abs=0.05)
    assert peaking_db == pytest.approx(known, abs=0.05)
    assert f0_hz > 1.2e6


def test_ac_monotonic_peaking_is_zero():
    freq = ac_grid()
    _, peaking_db, _ = measure.ac_figures(freq, 1 / (1 + 1j * freq / 1e6))
    assert peaking_db == 0.0


def test_ac_interpolates_1khz():
    freq = np.logspace(2.01, 8.01, 301)
    assert not np.any(np.isclose(freq, 1e3))
    slope = (freq / 1e3) ** -0.05
    dc_gain_db, _, _ = measure.ac_figures(freq, slope * lowpass(freq, 1e6, 0.707))
    assert dc_gain_db == pytest.approx(0.0, abs=2e-3)


def test_ac_crossing_in_first_interval():
    freq = np.array([500.0, 1e3, 2e3, 4e3])
    gain = np.array([1.0, 1.0, 0.5, 0.25])
    _, _, f0_hz = measure.ac_figures(freq, gain)
    known = 10 ** (3 + math.log10(2) * (10 * math.log10(2)) / (20 * math.log10(2)))
    assert f0_hz == pytest.approx(known, rel=1e-9)


def test_ac_no_crossing():
    freq = np.logspace(2, 5.7, 186)
    with pytest.raises(MeasureError):
        measure.ac_figures(freq, lowpass(freq, 1e6, 0.707))


def test_ac_without_1khz():
    freq = np.logspace(3.5, 8, 226)
    with pytest.raises(MeasureError):
        measure.ac_figures(freq, lowpass(freq, 1e6, 0.707))


# Settling

def test_settle_exponential():
    tau = 0.4e-6
    time, current, step_time = ring_record(tau=tau, ring_hz=0.0)
    settle = measure.settle_time(time, current, step_time)
    print(f"exponential settle {settle * 1e6:.4f} us (known {tau * math.log(100) * 1e6:.4f} us)")
    assert settle == pytest.approx(tau * math.log(100), rel=0.02)


@pytest.mark.parametrize("step", [1e-6, -1e-6])
def test_settle_ring_both_directions(step):
    tau, ring_hz = 0.4e-6, 2e6
    time, current, step_time = ring_record(step=step, tau=tau, ring_hz=ring_hz)
    known = ring_settle(tau, ring_hz)
    settle = measure.settle_time(time, current, step_time)
    print(f"step {step:+.0e} A: settle {settle * 1e6:.4f} us (known {known * 1e6:.4f} us)")
    assert settle == pytest.approx(known, rel=0.03)


def test_settle_band_is_step_fraction():
    # a 1% band of the 10 uA final value would be ten times wider than 1% of the 1 uA step
    tau = 0.4e-6
    time, current, step_time = ring_record(step=1e-6, initial=10e-6, tau=tau, ring_hz=0.0)
    settle = measure.settle_time(time, current, step_time)
    assert settle == pytest.approx(tau * math.log(100), rel=0.02)
    wide = measure.settle_time(time, current, step_time, band_fraction=0.1)
    assert wide == pytest.approx(tau * math.log(10), rel=0.02)


def test_settle_never_leaves_band():
    time = np.linspace(0, 10e-6, 1001)
    current = np.where(time >= 5e-6, 2e-6, 1e-6)
    assert measure.settle_time(time, current, 5e-6) == 0.0


def test_settle_rejects():
    time, current, step_time = ring_record()
    with pytest.raises(MeasureError):
        measure.settle_time(time, current, time[-1] + 1e-6)
    with pytest.raises(MeasureError):
        measure.settle_time(time, current, time[-1])
    with pytest.raises(MeasureError):
        measure.settle_time(time, np.full_like(time, 10e-6), step_time)
    with pytest.raises(MeasureError):
        measure.settle_time(time, 10e-6 + 1e-6 * np.sin(2 * math.pi * 1e6 * time), step_time)


# Overshoot

def second_order_step(q, step=1e-6, initial=10e-6, f0=1e6):
    """Step at 20 us into an ideal second-order low-pass of quality factor q."""
    step_time = 20e-6
    time = jittered_grid(60e-6, 5e-9, seed=3)
    zeta = 1 / (2 * q)
    wd = 2 * math.pi * f0 * math.sqrt(1 - zeta ** 2)
    after = np.clip(time - step_time, 0, None)
    decay = np.exp(-zeta * 2 * math.pi * f0 * after)
    response = 1 - decay * (np.cos(wd * after) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * after))
    return time, initial + step * response, step_time


@pytest.mark.parametrize("step", [1e-6, -1e-6])
@pytest.mark.parametrize("q", [0.707, 0.83])
def test_overshoot_second_order(q, step):
    zeta = 1 / (2 * q)
    known = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    time, current, step_time = second_order_step(q, step=step)
    overshoot = measure.overshoot_pct(time, current, step_time)
    print(f"q {q}, step {step:+.0e} A: overshoot {overshoot:.3f} % (known {known:.3f} %)")
    assert overshoot == pytest.approx(known, abs=0.05)


def test_overshoot_none_for_exponential():
    time, current, step_time = ring_record(ring_hz=0.0)
    assert measure.overshoot_pct(time, current, step_time) == pytest.approx(0.0, abs=1e-9)


def test_overshoot_rejects():
    time, current, step_time = second_order_step(0.707)
    with pytest.raises(MeasureError):
        measure.overshoot_pct(time, current, time[-1] + 1e-6)
    with pytest.raises(MeasureError):
        measure.overshoot_pct(time, np.full_like(time, 10e-6), step_time)
    with pytest.raises(MeasureError):
        measure.overshoot_pct(time[:-1], current, step_time)


# Trim

TRIM_CODES = [0, 1, 2, 3, 4, 5, 6, 7]
TRIM_F0 = [0.80e6, 0.86e6, 0.90e6, 0.95e6, 1.052e6, 1.10e6, 1.16e6, 1.22e6]


@pytest.mark.parametrize("order", [1, -1])
def test_pick_code_ratio(order):
    # 0.95 MHz is nearer in hertz but 1.052 MHz is nearer in ratio
    code, error_pct = measure.pick_code(TRIM_CODES[::order], TRIM_F0[::order])
    assert code == 4
    assert error_pct == pytest.approx(5.2, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("f0s, known_code, known_pct", [
    ([0.90e6, 0.99e6, 1.03e6, 1.12e6], 1, -1.0),
    ([0.90e6, 0.97e6, 1.01e6, 1.12e6], 2, 1.0),
])
def test_pick_code_from_below_and_above(order, f0s, known_code, known_pct):
    codes = [4, 5, 6, 7]
    code, error_pct = measure.pick_code(codes[::order], f0s[::order])
    assert code == known_code + 4
    assert error_pct == pytest.approx(known_pct, abs=1e-9)


def test_pick_code_other_target():
    code, error_pct = measure.pick_code(TRIM_CODES, TRIM_F0, target=0.8e6)
    assert code == 0
    assert error_pct == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("f0s, known_step", [
    ([0.70e6, 0.84e6, 0.92e6, 1.00e6, 1.05e6, 1.10e6], 20.0),
    ([0.80e6, 0.85e6, 0.92e6, 1.00e6, 1.05e6, 1.26e6], 20.0),
    ([1.20e6, 1.10e6, 1.00e6, 0.95e6, 0.90e6, 0.72e6], 25.0),
])
def test_trim_span(order, f0s, known_step):
    codes = [10, 11, 12, 13, 14, 15]
    low, high, step_pct = measure.trim_span(codes[::order], f0s[::order], 13)
    assert low == pytest.approx(f0s[0] / f0s[3])
    assert high == pytest.approx(f0s[-1] / f0s[3])
    assert step_pct == pytest.approx(known_step, abs=1e-9)


@pytest.mark.parametrize("codes, f0s, default_code", [
    ([1, 2, 2], [0.9e6, 1e6, 1.1e6], 1),
    ([1], [1e6], 1),
    ([1, 2, 3], [0.9e6, 0.0, 1.1e6], 1),
    ([1, 2, 3], [0.9e6, -1e6, 1.1e6], 1),
    ([1, 2, 3], [0.9e6, 1e6, 1.1e6], 4),
])
def test_trim_rejects(codes, f0s, default_code):
    with pytest.raises(MeasureError):
        measure.trim_span(codes, f0s, default_code)
    if default_code in codes:
        with pytest.raises(MeasureError):
            measure.pick_code(codes, f0s)


# Drift

def test_drift():
    assert measure.drift_pct(1.1e6, 1e6) == pytest.approx(10.0)
    assert measure.drift_pct(0.9e6, 1e6) == pytest.approx(-10.0)
    for f0, reference in [(0.0, 1e6), (1e6, 0.0), (-1e6, 1e6)]:
        with pytest.raises(MeasureError):
            measure.drift_pct(f0, reference)


# Post scripts

def run_post(script, folder, *arguments, environment=True):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if environment:
        env["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, str(BENCHES / script), *arguments],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=30)
    print(f"{script}: exit {result.returncode}, {result.stderr.strip()}")
    return result


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals and name.isidentifier(), f"bad figure line {line!r}"
        figures[name] = float(value)
        assert math.isfinite(figures[name])
    return figures


TRAN_ARGUMENTS = ["--freq", "100e3", "--periods", "10", "--amplitude", "5e-6"]


def test_tran_post(tmp_path):
    write_tran(tmp_path / "tran.dat", *tone_record(-0.3))
    result = run_post("tran_post.py", tmp_path, *TRAN_ARGUMENTS)
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert sorted(figures) == ["gain_db", "thd_db"]
    assert figures["gain_db"] == pytest.approx(-0.3, abs=0.01)
    assert figures["thd_db"] == pytest.approx(KNOWN_THD_DB, abs=0.2)


def test_step_post(tmp_path):
    time, current, step_time = ring_record(step=-1e-6, ring_hz=0.0)
    write_tran(tmp_path / "settle.dat", time, current)
    result = run_post("step_post.py", tmp_path, "--step-time", str(step_time), "--file", "settle.dat")
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert sorted(figures) == ["overshoot_pct", "settle_us"]
    assert figures["settle_us"] == pytest.approx(0.4 * math.log(100), rel=0.02)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=1e-9)


def test_ac_post(tmp_path):
    freq = ac_grid()
    write_ac(tmp_path / "ac.dat", freq, lowpass(freq, 1e6, 1.0, 0.95))
    result = run_post("ac_post.py", tmp_path)
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert list(figures) == ["dc_gain_db", "peaking_db", "f0_khz"]
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(0.95), abs=1e-3)
    assert figures["peaking_db"] == pytest.approx(1.25, abs=0.05)
    assert figures["f0_khz"] > 1200


def test_ac_post_real_format():
    result = run_post("ac_post.py", CASES, "--file", "ac_sample.dat")
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-3)


POSTS = {
    "tran_post.py": ("tran.dat", ["time", "iload"], TRAN_ARGUMENTS),
    "step_post.py": ("step.dat", ["time", "iload"], ["--step-time", "20e-6"]),
    "ac_post.py": ("ac.dat", ["frequency", "iload", "iload"], []),
}


def bad_text(case, names):
    """Text of a broken data file for a post script that expects names."""
    def row(first, value, width=len(names)):
        return f" {first}" + f" {value}" * (width - 1) + "\n"

    header = " " + " ".join(names) + "\n"
    return {
        "missing": None,
        "empty": "",
        "header_only": header,
        "wrong_header": header.replace("iload", "v(out)") + row(1.0, 1e-6) + row(2.0, 2e-6),
        "extra_column": header + row(1.0, 1e-6, len(names) + 1) + row(2.0, 2e-6, len(names) + 1),
        "non_numeric": header + row(1.0, 1e-6) + row(2.0, "abc"),
        "nan": header + row(1.0, 1e-6) + row(2.0, "nan"),
    }[case]


@pytest.mark.parametrize("case", ["missing", "empty", "header_only", "wrong_header",
                                  "extra_column", "non_numeric", "nan"])
@pytest.mark.parametrize("script", sorted(POSTS))
def test_post_rejects_bad_file(tmp_path, script, case):
    name, names, arguments = POSTS[script]
    text = bad_text(case, names)
    if text is not None:
        (tmp_path / name).write_text(text)
    result = run_post(script, tmp_path, *arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


@pytest.mark.parametrize("script", sorted(POSTS))
def test_post_without_signoff_dir(tmp_path, script):
    result = run_post(script, tmp_path, *POSTS[script][2], environment=False)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_tran_post_short_record(tmp_path):
    time, current = tone_record()
    keep = time < 8e-5
    write_tran(tmp_path / "tran.dat", time[keep], current[keep])
    result = run_post("tran_post.py", tmp_path, *TRAN_ARGUMENTS)
    assert result.returncode != 0
    assert result.stdout == ""


def test_step_post_record_ends_before_step(tmp_path):
    time, current, _ = ring_record()
    keep = time < 15e-6
    write_tran(tmp_path / "step.dat", time[keep], current[keep])
    result = run_post("step_post.py", tmp_path, "--step-time", "20e-6")
    assert result.returncode != 0
    assert result.stdout == ""


def test_ac_post_no_crossing(tmp_path):
    freq = np.logspace(2, 5.7, 186)
    write_ac(tmp_path / "ac.dat", freq, lowpass(freq, 1e6, 0.707))
    result = run_post("ac_post.py", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("name", ["ac_wrong_header.dat", "ac_two_columns.dat", "ac_garbled.dat"])
def test_ac_post_rejects_cases(name):
    result = run_post("ac_post.py", CASES, "--file", name)
    assert result.returncode != 0
    assert result.stdout == ""


# Figures of a run

def test_check_figures_passes_finite_values_through():
    figures = {"gain_db": -0.3, "thd_db": -44.0}
    assert measure.check_figures(figures) == figures


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_check_figures_rejects_non_finite(bad):
    with pytest.raises(MeasureError):
        measure.check_figures({"gain_db": -0.3, "thd_db": bad})


def test_run_folder_file_needs_signoff_dir(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        measure.run_folder_file("tran.dat")
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp/run")
    assert measure.run_folder_file("tran.dat") == "/tmp/run/tran.dat"
