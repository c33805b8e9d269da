# Cascade plot tests

import math
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPTS = ROOT / "doc" / "scripts"
CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path[:0] = [str(SCRIPTS), str(ROOT / "benches")]

import cascade_plot  # noqa: E402
from measure import MeasureError  # noqa: E402

# Butterworth at 1 MHz, and two of them in series
MODE2_HZ = 1e6
MODE4_HZ = (math.sqrt(2) - 1) ** 0.25 * 1e6
# code 3 is written with every frequency halved
CODE3_SCALE = 0.5


def scaled(text, scale):
    """A wrdata file's text with its frequency column multiplied by scale."""
    lines = text.splitlines()
    for index, line in enumerate(lines[1:], 1):
        fields = line.split()
        lines[index] = " ".join(f"{value: .10e}" for value in [float(fields[0]) * scale, *map(float, fields[1:])]) + " "
    return "\n".join(lines) + "\n"


def case_runs(root):
    """Run folders of the cascade_ac bench at tt, fc2 codes 0 to 3, from the two case sweeps."""
    bench = root / "prism_biquad4.sim.cascade_ac" / "spec" / "cascade_ac"
    for code in range(4):
        folder = bench / f"tt_fc2_code_{code}"
        folder.mkdir(parents=True)
        shutil.copy(CASES / "cascade_plot_mode2.dat", folder / "cascade_mode2.dat")
        mode4 = (CASES / "cascade_plot_mode4.dat").read_text()
        (folder / "cascade_mode4.dat").write_text(scaled(mode4, CODE3_SCALE) if code == 3 else mode4)
    return bench


def run_plot(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPTS / "cascade_plot.py"), *arguments],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(f"cascade_plot.py: exit {result.returncode}\n{result.stderr.strip()}")
    return result


def test_cutoffs_of_the_case_sweeps(tmp_path):
    case_runs(tmp_path)
    curves = cascade_plot.cascade_curves(str(tmp_path), "prism_biquad4")
    labels = [label for label, *_ in curves]
    cutoffs = [cutoff for *_, cutoff in curves]
    print(", ".join(f"{label} {cutoff / 1e3:.2f} kHz" for label, cutoff in zip(labels, cutoffs)))
    assert labels == ["second order", *(f"fourth order, fc2 code {code}" for code in range(4))]
    assert cutoffs[0] == pytest.approx(MODE2_HZ, rel=0.01)
    assert cutoffs[1:4] == pytest.approx([MODE4_HZ] * 3, rel=0.01)
    assert cutoffs[4] == pytest.approx(CODE3_SCALE * MODE4_HZ, rel=0.01)


def test_plot_from_the_case_sweeps(tmp_path):
    case_runs(tmp_path / "runs")
    out = tmp_path / "plots"
    result = run_plot("--runs", str(tmp_path / "runs"), "--out", str(out))
    assert result.returncode == 0
    assert [path.name for path in out.iterdir()] == ["cascade_ac.png"]
    assert (out / "cascade_ac.png").stat().st_size < 60 * 1024

    # read the -3 dB frequencies that the script reports
    cutoffs = [float(value) * 1e3 for value in re.findall(r"-3 dB at ([0-9.]+) kHz", result.stderr)]
    assert len(cutoffs) == 5
    assert cutoffs[0] == pytest.approx(MODE2_HZ, rel=0.01)
    assert cutoffs[1] == pytest.approx(MODE4_HZ, rel=0.01)
    assert cutoffs[4] == pytest.approx(CODE3_SCALE * MODE4_HZ, rel=0.01)


def test_plot_names_its_own_configuration(tmp_path):
    bench = case_runs(tmp_path / "runs")
    bench.parent.parent.rename(tmp_path / "runs" / "other.sim.cascade_ac")
    result = run_plot("--runs", str(tmp_path / "runs"), "--name", "other", "--out", str(tmp_path / "plots"))
    assert result.returncode == 0
    result = run_plot("--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "plots"))
    assert result.returncode == 1
    assert "prism_biquad4.sim.cascade_ac" in result.stderr


@pytest.mark.parametrize("damage, message", [
    ("tt_fc2_code_2", "no run folder of bench cascade_ac at tt, fc2 code 2"),
    ("tt_fc2_code_0/cascade_mode2.dat", "file not found"),
    ("tt_fc2_code_3/cascade_mode4.dat", "file not found"),
])
def test_plot_fails_on_a_missing_run(tmp_path, damage, message):
    target = case_runs(tmp_path / "runs") / damage
    if target.is_dir():
        shutil.rmtree(target)
    else:
        target.unlink()
    result = run_plot("--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "plots"))
    assert result.returncode == 1
    assert "cascade_plot: error:" in result.stderr and message in result.stderr
    assert not (tmp_path / "plots" / "cascade_ac.png").exists()


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("1.0000000000e+06", "1.00000O0000e+06", 1), "not a number"),
    (lambda text: text.replace(" frequency ", " time ", 1), "header"),
    (lambda text: "\n".join(line.rsplit(" ", 2)[0] for line in text.splitlines()) + "\n", "columns, expected 3"),
    (lambda text: text.splitlines()[0] + "\n", "data rows"),
    (lambda text: text.replace("e+06", "e+05"), "not strictly rising"),
])
def test_plot_fails_on_a_garbled_file(tmp_path, damage, message):
    path = case_runs(tmp_path / "runs") / "tt_fc2_code_1" / "cascade_mode4.dat"
    path.write_text(damage(path.read_text()))
    result = run_plot("--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "plots"))
    assert result.returncode == 1
    assert "cascade_plot: error:" in result.stderr and message in result.stderr


def test_curves_fail_without_a_cutoff(tmp_path):
    # keep the sweep up to 500 kHz, short of its -3 dB frequency
    path = case_runs(tmp_path) / "tt_fc2_code_0" / "cascade_mode2.dat"
    header, *rows = path.read_text().splitlines()
    path.write_text("\n".join([header, *(row for row in rows if float(row.split()[0]) < 5e5)]) + "\n")
    with pytest.raises(MeasureError, match="does not fall"):
        cascade_plot.cascade_curves(str(tmp_path), "prism_biquad4")
