# Datasheet script tests

import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPTS = ROOT / "doc" / "scripts"
CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path[:0] = [str(SCRIPTS), str(ROOT / "benches")]

import datasheet_table  # noqa: E402
import measure  # noqa: E402
from datasheet_table import TableError  # noqa: E402
from measure import MeasureError  # noqa: E402

TONE_HZ = 100e3


def run_script(script, *arguments):
    result = subprocess.run([sys.executable, str(SCRIPTS / script), *arguments],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(f"{script}: exit {result.returncode}\n{result.stderr.strip()}")
    return result


def jittered_grid(stop, mean_step, seed=1):
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.4, 1.6, size=int(1.2 * stop / mean_step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def harmonic_record(seed=1):
    """2 uA tone on 10 uA with a -40 dBc 2nd, a -60 dBc 3rd and 0.2 uA at 150 kHz.

    The first 4 periods carry a decaying offset that a window reaching into
    them would see as low-frequency content.
    """
    time = jittered_grid(14 / TONE_HZ, 1 / (80 * TONE_HZ), seed=seed)
    phase = 2 * math.pi * TONE_HZ * time
    current = (10e-6 + 2e-6 * np.sin(phase + 0.3)
               + 2e-8 * np.sin(2 * phase - 0.7)
               + 2e-9 * np.cos(3 * phase + 1.2)
               + 2e-7 * np.sin(1.5 * phase))
    early = time < 4 / TONE_HZ
    current[early] += 3e-6 * np.exp(-time[early] * TONE_HZ)
    return time, current


# Harmonic spectrum

def test_harmonic_levels_in_dbc():
    time, current = harmonic_record()
    levels = measure.harmonic_levels(time, current, TONE_HZ, 10, orders=range(1, 5))
    print(levels)
    assert list(levels) == [1, 2, 3, 4]
    assert levels[1] == pytest.approx(0.0, abs=1e-12)
    assert levels[2] == pytest.approx(-40.0, abs=0.1)
    assert levels[3] == pytest.approx(-60.0, abs=0.3)
    assert levels[4] < -90


def test_tone_spectrum_amplitudes_and_bins():
    time, current = harmonic_record()
    frequency, amplitude = measure.tone_spectrum(time, current, TONE_HZ, 10)
    assert frequency[1] == pytest.approx(TONE_HZ / 10)
    assert frequency[10] == pytest.approx(TONE_HZ)
    assert amplitude[0] == pytest.approx(10e-6, rel=1e-5)
    assert amplitude[10] == pytest.approx(2e-6, rel=1e-4)
    assert amplitude[15] == pytest.approx(2e-7, rel=1e-3)
    assert amplitude[20] == pytest.approx(2e-8, rel=1e-2)


def test_tone_spectrum_agrees_with_tone():
    time, current = harmonic_record(seed=4)
    frequency, amplitude = measure.tone_spectrum(time, current, TONE_HZ, 10)
    dc, fundamental, thd_db = measure.tone(time, current, TONE_HZ, 10)
    levels = measure.harmonic_levels(time, current, TONE_HZ, 10, orders=range(2, 10))
    assert amplitude[10] == pytest.approx(fundamental, rel=1e-12)
    assert amplitude[0] == pytest.approx(dc, rel=1e-12)
    power = sum(10 ** (level / 10) for level in levels.values())
    assert 10 * math.log10(power) == pytest.approx(thd_db, abs=1e-9)


def test_harmonic_levels_reject():
    time, current = harmonic_record()
    with pytest.raises(MeasureError):
        measure.harmonic_levels(time, current, TONE_HZ, 15)
    with pytest.raises(MeasureError):
        measure.harmonic_levels(time, current, TONE_HZ, 10, orders=[2, 64])
    with pytest.raises(MeasureError):
        measure.harmonic_levels(time, current, TONE_HZ, 10, orders=[0, 2])
    with pytest.raises(MeasureError):
        measure.harmonic_levels(time, np.full_like(time, 10e-6), TONE_HZ, 10)
    with pytest.raises(MeasureError):
        measure.tone_spectrum(time, current, -TONE_HZ, 10)


# Worst value per corner

@pytest.mark.parametrize("low, high, values, known", [
    (None, 1.0, [0.39, 0.28], 0.39),
    (0.15, None, [0.73, 0.58], 0.58),
    (-0.8, 0.8, [-0.57, 0.31], -0.57),
    (-0.8, 0.8, [0.57, -0.31], 0.57),
    (95.0, 105.0, [104.0, 97.0], 104.0),
    (None, 6.0, [7.27, 5.99], 7.27),
    (-15.0, 15.0, [-16.0, 14.9], -16.0),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_is_nearest_to_or_beyond_a_limit(low, high, values, known, reverse):
    entries = [("tt", f"tt sample {index}", value) for index, value in enumerate(values, 1)]
    if reverse:
        entries.reverse()
    worst = datasheet_table.worst_per_corner(entries, low, high)
    assert list(worst) == ["tt"]
    assert worst["tt"][0] == known
    assert worst["tt"][1] == f"tt sample {values.index(known) + 1}"


def test_worst_is_kept_apart_per_corner():
    entries = [
        ("tt", "tt temp=125 vdd=2.97", -12.0),
        ("fast_hot", "fast_hot temp=-40 vdd=3.63", 13.25),
        ("tt", "tt temp=-40 vdd=3.63", 9.7),
        ("fast_hot", "fast_hot temp=125 vdd=2.97", -12.1),
    ]
    worst = datasheet_table.worst_per_corner(entries, -15.0, 15.0)
    assert worst == {"tt": (-12.0, "tt temp=125 vdd=2.97"), "fast_hot": (13.25, "fast_hot temp=-40 vdd=3.63")}


def test_margin_needs_a_limit():
    with pytest.raises(TableError):
        datasheet_table.margin(1.0)


# Margin in percent

@pytest.mark.parametrize("low, high, value, known", [
    (-15.0, 15.0, 13.25, 1.75 / 30 * 100),
    (-15.0, 15.0, -12.5, 2.5 / 30 * 100),
    (95.0, 105.0, 104.0, 10.0),
    (95.0, 105.0, 94.0, -10.0),
    (None, 300.0, 232.1, 67.9 / 300 * 100),
    (None, 12.0, 12.8, -0.8 / 12 * 100),
    (None, -36.0, -44.0, 8.0 / 36 * 100),
    (None, -36.0, -30.0, -6.0 / 36 * 100),
    (1.3, None, 1.343, 0.043 / 1.3 * 100),
    (1.3, None, 1.2, -0.1 / 1.3 * 100),
])
def test_margin_percent_of_known_values(low, high, value, known):
    percent = datasheet_table.margin_percent(value, low, high)
    print(f"{low} to {high}, {value}: {percent:.6f} %")
    assert percent == pytest.approx(known, rel=1e-9)


@pytest.mark.parametrize("low, high", [(1.0, 1.0), (0.8, -0.8), (None, 0.0), (0.0, None), (None, None)])
def test_margin_percent_needs_a_base(low, high):
    with pytest.raises(TableError):
        datasheet_table.margin_percent(0.5, low, high)


@pytest.mark.parametrize("low, high, worst, known", [
    (-15.0, 15.0, {"tt": (-12.0, "a"), "slow_cold": (-12.5, "b"), "fast_hot": (13.25, "c")}, "fast_hot"),
    (-15.0, 15.0, {"tt": (-14.0, "a"), "slow_cold": (9.0, "b"), "fast_hot": (13.25, "c")}, "tt"),
    (95.0, 105.0, {"tt": (100.0, "a"), "slow_cold": (96.5, "b"), "fast_hot": (103.0, "c")}, "slow_cold"),
    (None, 1.0, {"tt": (0.31, "a"), "slow_cold": (0.28, "b"), "fast_hot": (0.39, "c")}, "fast_hot"),
    (1.3, None, {"tt": (1.354, "a"), "slow_cold": (1.343, "b"), "fast_hot": (1.359, "c")}, "slow_cold"),
    (None, 6.0, {"tt": (5.9, "a"), "slow_cold": (7.27, "b"), "fast_hot": (6.1, "c")}, "slow_cold"),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_row_margin_is_the_smallest_over_corners(low, high, worst, known, reverse):
    corners = ["tt", "slow_cold", "fast_hot"]
    if reverse:
        corners.reverse()
        worst = dict(reversed(worst.items()))
    percent, corner = datasheet_table.row_margin(worst, corners, low, high)
    assert corner == known
    assert percent == pytest.approx(datasheet_table.margin_percent(worst[known][0], low, high), rel=1e-12)
    assert all(percent <= datasheet_table.margin_percent(value, low, high) for value, _ in worst.values())


def test_row_margin_keeps_the_first_corner_of_a_tie():
    worst = {"tt": (-12.0, "a"), "fast_hot": (12.0, "b")}
    assert datasheet_table.row_margin(worst, ["tt", "fast_hot"], -15.0, 15.0) == (pytest.approx(10.0), "tt")
    assert datasheet_table.row_margin(worst, ["fast_hot", "tt"], -15.0, 15.0) == (pytest.approx(10.0), "fast_hot")


def test_row_margin_needs_a_value():
    with pytest.raises(TableError):
        datasheet_table.row_margin({}, ["tt"], -15.0, 15.0)


def test_margin_waits_for_every_required_corner(monkeypatch):
    monkeypatch.chdir(ROOT)
    corners, typical, specs, layouts = datasheet_table.read_config("tests/cases/datasheet_config.toml")
    values = datasheet_table.read_values("tests/cases/datasheet_run/spec/values.csv", corners)

    # drop the fast_hot value, the row's worst
    values["peaking"] = [entry for entry in values["peaking"] if entry[0] != "fast_hot"]
    rows = {row[0]: row for row in datasheet_table.table_rows(corners, typical, specs, values, layouts)}
    assert rows["peaking"][2:7] == ["0.31", "0.28", "not measured", "dB", "not measured"]
    assert rows["startup"][6] == "10.0 % (fast_hot)"


def test_condition_in_words():
    assert datasheet_table.condition("slow_cold temp=125.0 vdd=2.97", "slow_cold") == "125 C, 2.97 V"
    assert datasheet_table.condition("tt sample 25", "tt") == "sample 25"
    assert datasheet_table.condition("tt, sigma of 30 samples", "tt") == "sigma of 30 samples"
    assert datasheet_table.condition("fast_hot", "fast_hot") == ""


# Row table

def table_cells(text):
    """Rows of the list-table in a generated file, as lists of cells."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):]])
        elif line.startswith("     -"):
            rows[-1].append(line[len("     -"):].strip())
    return rows


PAGE = "Datasheet\n=========\n\nFigures\n-------\n\n.. begin generated row table\nold table\n.. end generated row table\n\nModel\n-----\n"


def test_table_from_cases(tmp_path):
    out = tmp_path / "datasheet.rst"
    out.write_text(PAGE)
    result = run_script("datasheet_table.py", "--config", "tests/cases/datasheet_config.toml",
                        "--values", "tests/cases/datasheet_run/spec/values.csv", "--out", str(out))
    assert result.returncode == 0
    text = out.read_text()
    assert text.startswith("Datasheet\n=========\n\nFigures\n-------\n\n.. begin generated row table\n\n"
                           ".. The table below is generated by doc/scripts/datasheet_table.py from "
                           "tests/cases/datasheet_run/spec/values.csv")
    assert text.endswith(".. end generated row table\n\nModel\n-----\n")
    assert "old table" not in text
    assert "signoff run tests/cases/datasheet_config.toml" in text
    assert "SIGNOFF OPEN" in text
    assert "Do not edit it by hand" in text

    assert "percent of the band (max - min)" in text and "percent of the limit's magnitude" in text
    assert "A negative margin means" in text

    rows = {row[0]: row[1:] for row in table_cells(text)}
    assert rows["Row"] == ["Limit", "tt", "slow_cold", "fast_hot", "Unit", "Margin", "Bench", "Source"]
    assert rows["f0_drift"] == ["+/-15", "-12 (125 C, 2.97 V)", "-12.5 (125 C, 2.97 V)",
                                "13.25 (-40 C, 3.63 V)", "%", "5.8 % (fast_hot)", "drift", "extracted layout"]
    assert rows["dc_gain_mismatch"][1:6] == ["-0.47 (sample 2)", "not required", "not required", "dB",
                                             "20.6 % (tt)"]
    assert rows["offset_sigma"][1] == "232.1 (sigma of 3 samples)"
    assert rows["offset_sigma"][5] == "22.6 % (tt)"
    assert rows["peaking"][:6] == ["at most 1", "0.31", "0.28", "0.39", "dB", "61.0 % (fast_hot)"]
    assert rows["startup"][:6] == ["95 to 105", "100", "96.5", "104", "%", "10.0 % (fast_hot)"]
    assert rows["model_f0"] == ["+/-3", "not measured", "not measured", "not measured", "%", "not measured",
                                "model", "model"]
    assert rows["noise (stretch)"][:6] == ["at most 12", "12.8", "not required", "not required", "nA",
                                           "-6.7 % (tt)"]
    assert rows["trim_span_up"] == ["at least 1.3", "1.354 (27 C, 3.3 V)", "1.343 (27 C, 3.3 V)",
                                    "1.359 (27 C, 3.3 V)", "", "3.3 % (slow_cold)", "trim", "extracted layout"]
    assert list(rows)[1:] == ["f0_drift", "dc_gain_mismatch", "offset_sigma", "peaking", "startup",
                              "model_f0", "noise (stretch)", "trim_span_up"]


MODEL_PAGE = PAGE + "\n.. begin generated model table\nold model\n.. end generated model table\n"


def test_model_table_from_cases(tmp_path):
    out = tmp_path / "datasheet.rst"
    out.write_text(MODEL_PAGE)
    result = run_script("datasheet_table.py", "--config", "tests/cases/datasheet_config.toml",
                        "--values", "tests/cases/datasheet_run/spec/values.csv",
                        "--model-runs", "tests/cases/datasheet_model", "--out", str(out))
    assert result.returncode == 0
    text = out.read_text()
    assert "old model" not in text and "old table" not in text
    model = text[text.index(".. begin generated model table"):]
    rows = {row[0]: row[1:] for row in table_cells(model)}
    print(rows)
    assert rows["Corner"][:4] == ["Code", "Model f0", "Transistor f0", "f0 error"]
    assert rows["tt"] == ["7", "1012.5 kHz", "1001.9 kHz", "+1.06 %", "0.716", "-0.338 dB", "-0.338 dB",
                          "-44.7 dB", "-44.1 dB", "+0.61 %"]
    assert rows["fast_hot"][3] == "-0.96 %" and rows["fast_hot"][9] == "-0.25 %"
    assert list(rows) == ["Corner", "tt", "slow_cold", "fast_hot"]


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "slow_cold" / "command.log").unlink(), "cannot read"),
    (lambda folder: (folder / "tt" / "command.log").write_text("code = 7\nf0_khz = 1012.5\n"), "prints no"),
    (lambda folder: (folder / "fast_hot" / "command.log").write_text(
        (CASES / "datasheet_model" / "fast_hot" / "command.log").read_text().replace("q = 0.73", "q = 0.7.3")),
     "is not a number"),
    (lambda folder: (folder / "fast_hot" / "command.log").write_text(
        (CASES / "datasheet_model" / "fast_hot" / "command.log").read_text().replace("q = 0.73", "q = nan")),
     "not finite"),
])
def test_model_table_rejects_bad_runs(tmp_path, damage, message):
    runs = tmp_path / "model"
    shutil.copytree(CASES / "datasheet_model", runs)
    damage(runs)
    out = tmp_path / "datasheet.rst"
    out.write_text(MODEL_PAGE)
    result = run_script("datasheet_table.py", "--config", "tests/cases/datasheet_config.toml",
                        "--values", "tests/cases/datasheet_run/spec/values.csv",
                        "--model-runs", str(runs), "--out", str(out))
    assert result.returncode != 0
    assert message in result.stderr
    assert out.read_text() == MODEL_PAGE


def test_model_table_needs_its_markers(tmp_path):
    out = tmp_path / "datasheet.rst"
    out.write_text(PAGE)
    result = run_script("datasheet_table.py", "--config", "tests/cases/datasheet_config.toml",
                        "--values", "tests/cases/datasheet_run/spec/values.csv",
                        "--model-runs", "tests/cases/datasheet_model", "--out", str(out))
    assert result.returncode != 0
    assert out.read_text() == PAGE


OFFSET_PAGE = PAGE + "\n.. begin generated offset table\n.. end generated offset table\n"


def test_offset_table_from_a_case(tmp_path):
    out = tmp_path / "datasheet.rst"
    out.write_text(OFFSET_PAGE)
    result = run_script("datasheet_table.py", "--config", "tests/cases/datasheet_config.toml",
                        "--values", "tests/cases/datasheet_run/spec/values.csv",
                        "--offset-log", "tests/cases/datasheet_offset.log", "--out", str(out))
    assert result.returncode == 0
    text = out.read_text()
    rows = {row[0]: row[1:] for row in table_cells(text[text.index(".. begin generated offset table"):])}
    print(rows)
    assert rows == {"Corner": ["2.97 V", "3.63 V"], "tt": ["+361 nA", "+1117 nA"],
                    "slow_cold": ["-36 nA", "+997 nA"], "fast_hot": ["+65 nA", "+1120 nA"]}


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("dc slow_cold vdd=3.63: margin_v=1.2, offset_na=997, idd_ua=115.3\n", ""), "every supply"),
    (lambda text: text.replace("offset_na=65,", "offset_na=6.5.0,"), "no readable offset_na"),
    (lambda text: text.replace("dc fast_hot vdd=2.97: margin_v=0.6, offset_na=65, idd_ua=280.9",
                               "dc fast_hot vdd=2.97: ngspice: Error: timestep too small"), "no readable offset_na"),
    (lambda text: "", "every supply"),
])
def test_offset_table_rejects_bad_logs(tmp_path, damage, message):
    log = tmp_path / "offset.log"
    log.write_text(damage((CASES / "datasheet_offset.log").read_text()))
    out = tmp_path / "datasheet.rst"
    out.write_text(OFFSET_PAGE)
    result = run_script("datasheet_table.py", "--config", "tests/cases/datasheet_config.toml",
                        "--values", "tests/cases/datasheet_run/spec/values.csv",
                        "--offset-log", str(log), "--out", str(out))
    assert result.returncode != 0
    assert message in result.stderr
    assert out.read_text() == OFFSET_PAGE


@pytest.mark.parametrize("case, message", [
    ("datasheet_values_garbled.csv", "is not a number"),
    ("datasheet_values_nan.csv", "is not finite"),
    ("datasheet_values_short.csv", "3 values at slow_cold, expected 4"),
    ("datasheet_values_unknown_corner.csv", "does not begin with a corner"),
    ("datasheet_values_wrong_header.csv", "header"),
    ("datasheet_values_missing.csv", "file not found"),
])
def test_table_rejects_bad_values(tmp_path, case, message):
    out = tmp_path / "datasheet.rst"
    out.write_text(PAGE)
    result = run_script("datasheet_table.py", "--config", "tests/cases/datasheet_config.toml",
                        "--values", f"tests/cases/{case}", "--out", str(out))
    assert result.returncode != 0
    assert "error" in result.stderr and message in result.stderr
    assert out.read_text() == PAGE


@pytest.mark.parametrize("page", [
    PAGE.replace(".. end generated row table\n", ""),
    PAGE.replace(".. begin generated row table\n", ""),
    PAGE + ".. begin generated row table\n",
    PAGE.replace(".. begin generated row table\nold table\n.. end generated row table",
                 ".. end generated row table\nold table\n.. begin generated row table"),
])
def test_table_needs_its_markers_once_in_order(tmp_path, page):
    out = tmp_path / "datasheet.rst"
    out.write_text(page)
    result = run_script("datasheet_table.py", "--config", "tests/cases/datasheet_config.toml",
                        "--values", "tests/cases/datasheet_run/spec/values.csv", "--out", str(out))
    assert result.returncode != 0
    assert "must hold the lines" in result.stderr
    assert out.read_text() == page


@pytest.mark.parametrize("case, message", [
    ("datasheet_config_zero_limit.toml", "row offset_drift has its one limit at 0"),
    ("datasheet_config_flat_band.toml", "row supply_ratio has min 1.0 not below max 1.0"),
    ("datasheet_config_reversed_band.toml", "row gain_flat has min 0.8 not below max -0.8"),
    ("datasheet_config_text_limit.toml", "row settle_time has a max of '3.0'"),
    ("datasheet_config_nan_limit.toml", "row thd_tone has a max of nan"),
])
def test_table_rejects_limits_without_a_margin(tmp_path, case, message):
    out = tmp_path / "datasheet.rst"
    out.write_text(PAGE)
    result = run_script("datasheet_table.py", "--config", f"tests/cases/{case}",
                        "--values", "tests/cases/datasheet_run/spec/values.csv", "--out", str(out))
    assert result.returncode != 0
    assert "error" in result.stderr and message in result.stderr
    assert out.read_text() == PAGE


def test_table_needs_the_run_report(tmp_path):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_run" / "spec" / "values.csv", spec)
    result = run_script("datasheet_table.py", "--config", "tests/cases/datasheet_config.toml",
                        "--values", str(spec / "values.csv"), "--out", str(tmp_path / "datasheet.rst"))
    assert result.returncode != 0
    assert "report.json" in result.stderr


def test_config_with_a_missing_include(tmp_path, monkeypatch):
    config = tmp_path / "config.toml"
    config.write_text('include = "tests/cases/no_such_limits.toml"\n')
    monkeypatch.chdir(ROOT)
    with pytest.raises(TableError, match="file not found"):
        datasheet_table.read_config(str(config))


# Plot script

def write_wrdata(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += ["".join(f"{value:15.8e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def write_ac(path, f0):
    frequency = np.logspace(2, 8, 301)
    s = 1j * frequency / f0
    gain = 0.96 / (s * s + s * math.sqrt(2) + 1)
    write_wrdata(path, ["frequency", "iload", "iload"], [frequency, gain.real, gain.imag])


def synthetic_runs(root):
    """Run folders of every bench that the plots read, with known figures."""
    sim = root / "prism_biquad.sim"
    for corner, scale in [("tt", 1.0), ("slow_cold", 0.87), ("fast_hot", 1.16)]:
        write_ac(pathlib.Path(f"{sim}.ac/spec/ac/{corner}/ac.dat"), 1.0e6 * scale)
        for code in range(16):
            write_ac(pathlib.Path(f"{sim}.trim/spec/trim/{corner}_temp_27_vdd_3.3/trim_{code}.dat"),
                     1.35e6 * scale * (1 - 0.033 * code))

        # step with a first-order settling
        time = np.linspace(0, 30e-6, 3001)
        current = 10e-6 + 1e-6 * np.where(time > 20e-6, 1 - np.exp(-(time - 20e-6) / 0.3e-6), 0)
        write_wrdata(pathlib.Path(f"{sim}.step/spec/step/{corner}/step.dat"), ["time", "iload"], [time, current])
        log = pathlib.Path(f"{sim}.drift/spec/drift/{corner}_temp_27.0_vdd_3.3/command.log")
        log.parent.mkdir(parents=True)
        log.write_text("code = 7\nf0_drift_pct = 0\nf0_khz = 1007.3\n")

    values = ["row,where,value,unit,netlist"]
    for corner in ["tt", "slow_cold", "fast_hot"]:
        for temp in [-40, 0, 27, 85, 125]:
            values.append(f"f0_drift,{corner} temp={temp:.1f} vdd=3.3,{-0.12 * (temp - 27):.4g},%,schematic")
    pathlib.Path(f"{sim}.drift/spec/values.csv").write_text("\n".join(values) + "\n")

    time = jittered_grid(130e-6, 1e-8)
    current = 10e-6 + 4.8e-6 * np.sin(2 * math.pi * TONE_HZ * time) + 3e-8 * np.sin(4 * math.pi * TONE_HZ * time)
    write_wrdata(pathlib.Path(f"{sim}.tran/spec/tran/tt/tran.dat"), ["time", "iload"], [time, current])

    # flat 1 pA/sqrt(Hz) from 1 kHz to 10 MHz gives 3.162 nA
    frequency = np.logspace(3, 7, 81)
    write_wrdata(pathlib.Path(f"{sim}.noise/spec/noise/tt/noise.dat"), ["frequency", "onoise_spectrum"],
                 [frequency, np.full_like(frequency, 1e-12)])
    pathlib.Path(f"{sim}.noise/spec/noise/tt/run.log").write_text("out_na = 3.16212\n")


PLOTS = ["ac_corners.png", "trim_f0.png", "drift_temperature.png", "tone_spectrum.png",
         "step_corners.png", "noise_density.png"]


def test_plots_from_synthetic_runs(tmp_path):
    synthetic_runs(tmp_path / "runs")
    out = tmp_path / "plots"
    result = run_script("datasheet_plots.py", "--runs", str(tmp_path / "runs"), "--out", str(out))
    assert result.returncode == 0
    assert sorted(path.name for path in out.iterdir()) == sorted(PLOTS)
    assert "ac tt: f0 1000.0 kHz" in result.stderr
    assert "H2 -44.1 dBc" in result.stderr
    assert "settles in 1.38 us" in result.stderr
    assert "3.16 nA from the density" in result.stderr


@pytest.mark.parametrize("damage, message", [
    ("prism_biquad.sim.step", "no run folder of bench step"),
    ("prism_biquad.sim.ac/spec/ac/fast_hot/ac.dat", "file not found"),
    ("prism_biquad.sim.trim/spec/trim/tt_temp_27_vdd_3.3/trim_9.dat", "trim_9.dat"),
    ("prism_biquad.sim.noise/spec/noise/tt/run.log", "run.log"),
])
def test_plots_fail_on_a_missing_file(tmp_path, damage, message):
    synthetic_runs(tmp_path / "runs")
    target = tmp_path / "runs" / damage
    if target.is_dir():
        shutil.rmtree(target)
    else:
        target.unlink()
    result = run_script("datasheet_plots.py", "--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "plots"))
    assert result.returncode != 0
    assert "error" in result.stderr and message in result.stderr


@pytest.mark.parametrize("damage", ["garbled_ac", "drift_value", "noise_total"])
def test_plots_fail_on_a_garbled_file(tmp_path, damage):
    runs = tmp_path / "runs"
    synthetic_runs(runs)
    if damage == "garbled_ac":
        shutil.copy(CASES / "ac_garbled.dat", runs / "prism_biquad.sim.ac/spec/ac/slow_cold/ac.dat")
    elif damage == "drift_value":
        values = runs / "prism_biquad.sim.drift/spec/values.csv"
        values.write_text(values.read_text().replace("slow_cold temp=85.0 vdd=3.3,-6.96", "slow_cold temp=85.0 vdd=3.3,x"))
    else:
        (runs / "prism_biquad.sim.noise/spec/noise/tt/run.log").write_text("out_na = 6.3\n")
    result = run_script("datasheet_plots.py", "--runs", str(runs), "--out", str(tmp_path / "plots"))
    assert result.returncode != 0
    assert "error" in result.stderr


# Cascade table

CASCADE_PAGE = CASES / "datasheet_cascade_page.rst"
CASCADE_SOURCE = "section 1 extracted, section 2 schematic"
CASCADE_ARGUMENTS = ["--config", "tests/cases/datasheet_cascade_config.toml",
                     "--values", "tests/cases/datasheet_cascade_run/spec/values.csv"]


def block(text, name):
    """Lines of a page from its begin marker of table name to its end marker, both included."""
    first = text.index(f".. begin generated {name} table")
    last = text.index(f".. end generated {name} table")
    return text[first:last]


def test_cascade_table_changes_its_block_alone(tmp_path):
    out = tmp_path / "datasheet.rst"
    shutil.copy(CASCADE_PAGE, out)
    result = run_script("datasheet_table.py", *CASCADE_ARGUMENTS, "--table", "cascade",
                        "--source", CASCADE_SOURCE, "--out", str(out))
    assert result.returncode == 0
    assert "cascade table of 4 rows" in result.stderr

    # compare the page outside the cascade block with the original
    original, text = CASCADE_PAGE.read_text(), out.read_text()
    begin, end = ".. begin generated cascade table\n", ".. end generated cascade table\n"
    assert text[:text.index(begin)] == original[:original.index(begin)]
    assert text[text.index(end):] == original[original.index(end):]
    assert "old row table" in text and "old model table" in text and "old cascade table" not in text

    # check the generated comment and the rows
    cascade = block(text, "cascade")
    assert (".. The table below is generated by doc/scripts/datasheet_table.py from "
            "tests/cases/datasheet_cascade_run/spec/values.csv, the run\n"
            "   'signoff run tests/cases/datasheet_cascade_config.toml' (SIGNOFF FAIL, values written ") in cascade
    assert "run 'make datasheet' instead" in cascade
    assert "A negative margin means" not in cascade
    rows = {row[0]: row[1:] for row in table_cells(cascade)}
    print(rows)
    assert rows["Row"] == ["Limit", "tt", "slow_cold", "fast_hot", "Unit", "Margin", "Bench", "Source"]
    assert rows["ratio"] == ["+/-3", "-0.34 (fc2_code=1)", "-0.36 (fc2_code=1)", "-1.8 (fc2_code=0)", "%",
                             "20.0 % (fast_hot)", "cascade_ac", CASCADE_SOURCE]
    assert rows["peaking_mismatch"] == ["at most 1", "0.076 (fc2_code=1 sample 2)", "not required", "not required",
                                        "dB", "92.4 % (tt)", "cascade_ac", CASCADE_SOURCE]
    assert rows["startup"] == ["95 to 105", "not measured", "not measured", "not measured", "%", "not measured",
                               "cascade_startup", CASCADE_SOURCE]
    assert rows["model_f0"] == ["+/-3", "1.18", "0.69", "1.67", "%", "22.2 % (fast_hot)", "mode4_model", "model"]
    assert list(rows) == ["Row", "ratio", "peaking_mismatch", "startup", "model_f0"]


def test_row_table_leaves_the_cascade_block(tmp_path):
    out = tmp_path / "datasheet.rst"
    shutil.copy(CASCADE_PAGE, out)
    result = run_script("datasheet_table.py", "--config", "tests/cases/datasheet_config.toml",
                        "--values", "tests/cases/datasheet_run/spec/values.csv", "--out", str(out))
    assert result.returncode == 0
    text = out.read_text()
    assert "old row table" not in text
    assert block(text, "cascade") == block(CASCADE_PAGE.read_text(), "cascade")
    assert "A negative margin means" in block(text, "row")


def test_cascade_table_needs_its_markers(tmp_path):
    out = tmp_path / "datasheet.rst"
    out.write_text(PAGE)
    result = run_script("datasheet_table.py", *CASCADE_ARGUMENTS, "--table", "cascade",
                        "--source", CASCADE_SOURCE, "--out", str(out))
    assert result.returncode != 0
    assert "error" in result.stderr and "'.. begin generated cascade table'" in result.stderr
    assert out.read_text() == PAGE


@pytest.mark.parametrize("arguments, message", [
    (["--table", "model"], "is not a table name"),
    (["--table", "offset"], "is not a table name"),
    (["--table", "Cascade table"], "is not a table name"),
    (["--table", "cascade", "--source", " "], "--source is empty"),
])
def test_cascade_table_rejects_bad_options(tmp_path, arguments, message):
    out = tmp_path / "datasheet.rst"
    shutil.copy(CASCADE_PAGE, out)
    result = run_script("datasheet_table.py", *CASCADE_ARGUMENTS, *arguments, "--out", str(out))
    assert result.returncode != 0
    assert message in result.stderr
    assert out.read_text() == CASCADE_PAGE.read_text()


@pytest.mark.parametrize("source, known", [(None, "extracted layout"), (CASCADE_SOURCE, CASCADE_SOURCE)])
def test_source_of_rows(monkeypatch, source, known):
    monkeypatch.chdir(ROOT)
    corners, typical, specs, layouts = datasheet_table.read_config("tests/cases/datasheet_cascade_config.toml")
    values = datasheet_table.read_values("tests/cases/datasheet_cascade_run/spec/values.csv", corners)
    rows = datasheet_table.table_rows(corners, typical, specs, values, layouts, source)
    sources = {row[0]: row[-1] for row in rows}
    print(sources)
    assert sources == {"ratio": known, "peaking_mismatch": known, "startup": known, "model_f0": "model"}


@pytest.mark.parametrize("spec, known", [
    ({}, 1),
    ({"at": {"fc2_code": [0, 1, 2, 3], "temp": [-40, 125], "vdd": [2.97, 3.63]}}, 16),
    ({"samples": 30}, 30),
    ({"samples": 30, "at": {"fc2_code": [0, 1, 2, 3]}}, 120),
    ({"samples": 30, "statistic": "sigma", "at": {"fc2_code": [0, 1]}}, 2),
    ({"at": {"trim_code": 15}}, 1),
])
def test_expected_count_per_corner(spec, known):
    assert datasheet_table.expected_count(spec) == known
