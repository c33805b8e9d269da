# Cascade post script tests

import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = pathlib.Path(__file__).resolve().parent / "cases"

from test_measure import ac_grid, write_ac, write_wrdata  # noqa: E402


# Records

def lowpass(freq, f0, q, gain=1.0, delay=0.0):
    s = 2j * math.pi * freq
    x = s / (2 * math.pi * f0)
    return gain * np.exp(-s * delay) / (x * x + x / q + 1)


def run_post(script, folder, code=None, *arguments, directory=True):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    env.pop("SIGNOFF_FC2_CODE", None)
    if directory:
        env["SIGNOFF_DIR"] = str(folder)
    if code is not None:
        env["SIGNOFF_FC2_CODE"] = code
    result = subprocess.run([sys.executable, str(BENCHES / script), *arguments],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    print(f"{script}: exit {result.returncode}, {result.stderr.strip()}")
    return result


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            continue
        assert name.isidentifier(), f"bad figure line {line!r}"
        figures[name] = float(value)
        assert math.isfinite(figures[name])
    return figures


# AC post script

SECTION1 = dict(f0=1.0e6, q=1 / math.sqrt(2), gain=0.97)


def write_cascade(folder, section2_f0, section2_q, delay=50e-9):
    freq = ac_grid()
    first = lowpass(freq, **SECTION1)
    second = lowpass(freq, section2_f0, section2_q, delay=delay)
    write_ac(folder / "cascade_mode2.dat", freq, first)
    write_ac(folder / "cascade_mode4.dat", freq, first * second)
    return freq, first, second


@pytest.mark.parametrize("code, section2_f0, known_error", [("0", 1.0e6, 0.0), ("2", 0.52e6, 4.0),
                                                             ("3.0", 0.329e6, -6.0)])
def test_ac_post_ratio_q_and_stop_band(tmp_path, code, section2_f0, known_error):
    write_cascade(tmp_path, section2_f0, 1 / math.sqrt(2))
    result = run_post("cascade_ac_post.py", tmp_path, code)
    assert result.returncode == 0
    figures = parse_figures(result.stdout)

    # section 1 is a Butterworth pair at 1 MHz, and so is section 2 at its own f0
    ratio = [1.00, 0.71, 0.50, 0.35][int(float(code))]
    assert figures["mode2_gain_db"] == pytest.approx(20 * math.log10(0.97), abs=1e-3)
    assert figures["mode2_f0_khz"] == pytest.approx(1000, rel=0.005)
    assert figures["section2_f0_khz"] == pytest.approx(section2_f0 / 1e3, rel=0.005)
    assert figures["ratio_error_pct"] == pytest.approx(known_error, abs=0.5)
    assert figures["section2_q"] == pytest.approx(1 / math.sqrt(2), rel=0.005)

    # the stop band at ten times the nominal cutoff, from the product of the two pairs
    stop = 10 * ratio * 1e6
    depth = sum(10 * math.log10(1 + (stop / f0) ** 4) for f0 in (1e6, section2_f0))
    print(f"code {code}: stop band {figures['stopband_db']:.3f} dB (known {depth:.3f} dB)")
    assert figures["stop_khz"] == pytest.approx(stop / 1e3, rel=0.005)
    assert figures["stopband_db"] == pytest.approx(depth, abs=0.2)


def test_ac_post_q_below_butterworth_is_seen(tmp_path):
    write_cascade(tmp_path, 0.35e6, 0.6)
    figures = parse_figures(run_post("cascade_ac_post.py", tmp_path, "3").stdout)
    assert figures["section2_q"] == pytest.approx(0.6, rel=0.005)
    assert figures["mode4_peaking_db"] == pytest.approx(0.0, abs=1e-3)


def test_ac_post_swapped_files_fail(tmp_path):
    # section 2 is the cascade over section 1, so swapped sweeps give a rising response
    write_cascade(tmp_path, 0.5e6, 1 / math.sqrt(2))
    (tmp_path / "cascade_mode2.dat").rename(tmp_path / "swap.dat")
    (tmp_path / "cascade_mode4.dat").rename(tmp_path / "cascade_mode2.dat")
    (tmp_path / "swap.dat").rename(tmp_path / "cascade_mode4.dat")
    result = run_post("cascade_ac_post.py", tmp_path, "2")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("code", [None, "", "5", "one"])
def test_ac_post_needs_the_code(tmp_path, code):
    write_cascade(tmp_path, 0.5e6, 0.7)
    result = run_post("cascade_ac_post.py", tmp_path, code)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_FC2_CODE" in result.stderr


@pytest.mark.parametrize("case", ["missing", "garbled", "wrong_header", "other_grid"])
def test_ac_post_rejects_bad_files(tmp_path, case):
    freq, first, second = write_cascade(tmp_path, 0.5e6, 0.7)
    path = tmp_path / "cascade_mode4.dat"
    if case == "missing":
        path.unlink()
    elif case == "garbled":
        shutil.copy(CASES / "ac_garbled.dat", path)
    elif case == "wrong_header":
        shutil.copy(CASES / "ac_wrong_header.dat", path)
    else:
        write_ac(path, freq * 1.01, first * second)
    result = run_post("cascade_ac_post.py", tmp_path, "2")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


def test_ac_post_without_signoff_dir(tmp_path):
    result = run_post("cascade_ac_post.py", tmp_path, "0", directory=False)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# Tone post script

def tone_record(freq, gain_db=-0.2, second_db=-40.0):
    amplitude = 5e-6 * 10 ** (gain_db / 20)
    time = np.linspace(0, 13 / freq, 13 * 1000 + 1)
    phase = 2 * math.pi * freq * time
    current = 10e-6 + amplitude * np.sin(phase + 0.4) + amplitude * 10 ** (second_db / 20) * np.sin(2 * phase)
    return time, current


@pytest.mark.parametrize("code, freq", [("0", 100e3), ("1", 71e3), ("2", 50e3), ("3", 35e3)])
def test_tone_post_follows_the_code(tmp_path, code, freq):
    write_wrdata(tmp_path / "cascade_tone.dat", ["time", "iload"], tone_record(freq))
    result = run_post("cascade_tone_post.py", tmp_path, code)
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert figures["tone_khz"] == pytest.approx(freq / 1e3)
    assert figures["gain_db"] == pytest.approx(-0.2, abs=0.01)
    assert figures["thd_db"] == pytest.approx(-40.0, abs=0.1)


def test_tone_post_at_another_code_misses_the_tone(tmp_path):
    # a 35 kHz record read as code 0 holds no whole 100 kHz periods of its tone
    write_wrdata(tmp_path / "cascade_tone.dat", ["time", "iload"], tone_record(35e3))
    result = run_post("cascade_tone_post.py", tmp_path, "0")
    assert result.returncode == 0
    assert parse_figures(result.stdout)["gain_db"] < -20


@pytest.mark.parametrize("code", [None, "7"])
def test_tone_post_needs_the_code(tmp_path, code):
    write_wrdata(tmp_path / "cascade_tone.dat", ["time", "iload"], tone_record(100e3))
    result = run_post("cascade_tone_post.py", tmp_path, code)
    assert result.returncode != 0
    assert result.stdout == ""


def test_tone_post_short_record(tmp_path):
    time, current = tone_record(35e3)
    keep = time < 8 / 35e3
    write_wrdata(tmp_path / "cascade_tone.dat", ["time", "iload"], [time[keep], current[keep]])
    result = run_post("cascade_tone_post.py", tmp_path, "3")
    assert result.returncode != 0
    assert result.stdout == ""


# Mode change post script

MODE_COLUMNS = ["time", "iload", "vref", "iref", "ix2", "order4"]


def mode_record(fall_tau, rise_tau, rise_delay=0.0, ref_dip=0.08):
    """order4 falls at 10 us and rises at 100 us, and iout moves exponentially to each final value."""
    time = np.arange(0, 190e-6 + 2.5e-9, 5e-9)
    order4 = np.where((time > 10e-6) & (time < 100e-6), 0.0, 3.3)
    fall = np.clip(time - 10e-6, 0, None)
    rise = np.clip(time - 100e-6 - rise_delay, 0, None)
    iload = np.where(time < 10e-6, 11.2e-6, 10.7e-6 + 0.5e-6 * np.exp(-fall / fall_tau))
    late = 11.2e-6 - 11.2e-6 * np.exp(-rise / rise_tau)
    iload = np.where(time >= 100e-6, np.where(time < 100e-6 + rise_delay, 0.0, late), iload)
    vref = 0.18 * (1 - ref_dip * np.exp(-fall / 1e-6) * (time > 10e-6))
    iref = np.full_like(time, 5.8e-6)
    ix2 = 28e-6 * (1 + 0.05 * np.exp(-rise / 2e-6) * (time > 100e-6))
    return [time, iload, vref, iref, ix2, order4]


def known_settle(step, final, tau, delay=0.0):
    return delay + tau * math.log(step / (0.01 * final))


@pytest.mark.parametrize("fall_tau, rise_tau", [(3e-6, 1e-6), (1e-6, 3e-6)])
def test_mode_change_takes_the_longer_settling(tmp_path, fall_tau, rise_tau):
    write_wrdata(tmp_path / "mode_change.dat", MODE_COLUMNS, mode_record(fall_tau, rise_tau))
    result = run_post("mode_change_post.py", tmp_path)
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    fall = known_settle(0.5e-6, 10.7e-6, fall_tau)
    rise = known_settle(11.2e-6, 11.2e-6, rise_tau)
    print(f"fall {figures['fall_settle_us']:.4f} us (known {fall * 1e6:.4f}), "
          f"rise {figures['rise_settle_us']:.4f} us (known {rise * 1e6:.4f})")
    assert figures["fall_settle_us"] == pytest.approx(fall * 1e6, rel=0.01)
    assert figures["rise_settle_us"] == pytest.approx(rise * 1e6, rel=0.01)
    assert figures["settle_us"] == pytest.approx(max(fall, rise) * 1e6, rel=0.01)
    assert figures["mode2_iout_ua"] == pytest.approx(10.7, rel=1e-4)
    assert figures["mode4_iout_ua"] == pytest.approx(11.2, rel=1e-4)


def test_mode_change_counts_the_dead_time_of_the_return(tmp_path):
    write_wrdata(tmp_path / "mode_change.dat", MODE_COLUMNS, mode_record(1e-6, 1e-6, rise_delay=14e-6))
    figures = parse_figures(run_post("mode_change_post.py", tmp_path).stdout)
    assert figures["rise_settle_us"] == pytest.approx(known_settle(11.2e-6, 11.2e-6, 1e-6, 14e-6) * 1e6, rel=0.01)


def test_mode_change_prints_the_reference_and_x2(tmp_path):
    write_wrdata(tmp_path / "mode_change.dat", MODE_COLUMNS, mode_record(1e-6, 1e-6, ref_dip=0.08))
    figures = parse_figures(run_post("mode_change_post.py", tmp_path).stdout)
    assert figures["iref_ua"] == pytest.approx(5.8)
    assert figures["vref_mv"] == pytest.approx(180)
    assert figures["ref_low_pct"] == pytest.approx(92.0, abs=0.1)
    assert figures["ref_high_pct"] == pytest.approx(100.0, abs=1e-6)
    assert figures["x2_ua"] == pytest.approx(28.0)
    assert figures["x2_high_pct"] == pytest.approx(105.0, abs=0.1)
    assert figures["x2_low_pct"] == pytest.approx(100.0, abs=1e-6)


@pytest.mark.parametrize("case", ["no_fall", "two_falls", "unsettled", "missing", "garbled"])
def test_mode_change_rejects(tmp_path, case):
    columns = mode_record(1e-6, 1e-6)
    time = columns[0]
    if case == "no_fall":
        columns[5] = np.full_like(time, 3.3)
    elif case == "two_falls":
        columns[5] = np.where(((time > 10e-6) & (time < 100e-6)) | ((time > 150e-6) & (time < 160e-6)), 0.0, 3.3)
    elif case == "unsettled":
        columns = mode_record(1e-6, 40e-6)
    path = tmp_path / "mode_change.dat"
    if case != "missing":
        write_wrdata(path, MODE_COLUMNS, columns)
    if case == "garbled":
        lines = path.read_text().splitlines()
        lines[500] = lines[500].replace("e-", "x-", 1)
        path.write_text("\n".join(lines) + "\n")
    result = run_post("mode_change_post.py", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr


# Noise terms post script

def test_noise_terms_list_the_dropped_devices():
    result = run_post("cascade_dc_post.py", CASES, None, "--file", "cascade_noise_terms.txt")
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert figures["noise_dropped_terms"] == 2
    assert figures["noise_mos_na"] == pytest.approx(math.hypot(16.0, 7.0), rel=1e-5)
    assert "xdut.xmode.xmn1" in result.stdout
    assert "xdut.xmacro.xbias.x18" in result.stdout
    assert "xdut.xsec2.xlossless.xmno" not in result.stdout.split("leaves out:")[1]


def test_noise_terms_without_dropped_devices(tmp_path):
    text = (CASES / "cascade_noise_terms.txt").read_text()
    kept = [line for line in text.splitlines() if "nan" not in line]
    (tmp_path / "cascade_noise.txt").write_text("\n".join(kept) + "\n")
    result = run_post("cascade_dc_post.py", tmp_path)
    assert result.returncode == 0
    assert parse_figures(result.stdout)["noise_dropped_terms"] == 0
    assert "no device has" in result.stdout


@pytest.mark.parametrize("case", ["missing", "empty", "no_total", "no_devices", "garbled"])
def test_noise_terms_reject(tmp_path, case):
    text = (CASES / "cascade_noise_terms.txt").read_text()
    path = tmp_path / "cascade_noise.txt"
    lines = text.splitlines()
    if case == "empty":
        path.write_text("")
    elif case == "no_total":
        path.write_text("\n".join(line for line in lines if not line.startswith("onoise_total =")) + "\n")
    elif case == "no_devices":
        path.write_text("\n".join(line for line in lines if not line.startswith("onoise_total.")) + "\n")
    elif case == "garbled":
        path.write_text(text.replace("1.6e-08", "1.6e-0x"))
    result = run_post("cascade_dc_post.py", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr
