# Trim command tests

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from measure import MeasureError  # noqa: E402


# Trim pin levels

def test_default_code_drives_the_three_low_pins():
    lines = trim.code_lines(7, 3.3)
    assert lines == [
        "alter vtrim0 dc = 3.3",
        "alter vtrim1 dc = 3.3",
        "alter vtrim2 dc = 3.3",
        "alter vtrim3 dc = 0",
    ]


def test_code_eight_drives_only_the_top_pin():
    assert trim.code_lines(8, 2.97)[3] == "alter vtrim3 dc = 2.97"
    assert all(line.endswith("= 0") for line in trim.code_lines(8, 2.97)[:3])


# Headroom lines printed by the sweep

def margin_log(values):
    return "\n".join(f"margin code {code} = {value}" for code, value in values.items())


def test_margins_are_read_for_every_code():
    values = {code: 0.5 + 0.01 * code for code in range(16)}
    margins = trim.read_margins("noise line\n" + margin_log(values))
    assert margins[0] == pytest.approx(0.5)
    assert margins[15] == pytest.approx(0.65)


def test_negative_margin_is_kept_with_its_sign():
    values = {code: 0.3 for code in range(16)}
    values[4] = -0.2
    assert trim.read_margins(margin_log(values))[4] == pytest.approx(-0.2)


def test_missing_code_fails():
    values = {code: 0.3 for code in range(15)}
    with pytest.raises(MeasureError):
        trim.read_margins(margin_log(values))


@pytest.mark.parametrize("bad", ["nan", "1.2.3"])
def test_garbled_margin_fails(bad):
    log = margin_log({code: 0.3 for code in range(16)}).replace("margin code 9 = 0.3", f"margin code 9 = {bad}")
    with pytest.raises(MeasureError):
        trim.read_margins(log)


def test_empty_log_fails():
    with pytest.raises(MeasureError):
        trim.read_margins("")


# Command without its environment

def test_command_fails_without_signoff_environment(tmp_path):
    print("running trim.py with no SIGNOFF_ variables")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py"), "trim"],
                            cwd=tmp_path, capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""
