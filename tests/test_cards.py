# Model card tests

import json
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cards_runs"
sys.path.insert(0, str(ROOT / "model"))

import cards  # noqa: E402


def record(code=0):
    return json.loads((CASES / f"tt_fc2_code_{code}" / cards.RECORD).read_text())


def copy_runs(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASES, runs)
    return runs


# Model lines

def test_model_line_holds_both_sections_in_the_module_order():
    section1 = {name: float(index + 1) for index, name in enumerate(cards.SECTION1)}
    section2 = {name: 0.5 * (index + 1) for index, name in enumerate(cards.SECTION2)}
    lines = cards.model_lines("m", section1, section2)
    print("\n".join(lines))
    assert lines[0] == ".model m prism_biquad4"
    assert lines[1] == "+ i_sensor=1 v_pin=2 g_in=3 c_in=4 k_in=5 rho_a=6 tau_a=7 c1=8 c1_par=9 gm1=10 i1=11 e=12 tau_b=13"
    assert lines[-2] == "+ s2_rho_cs=11 s2_tau_cs=11.5 s2_k_f=12 s2_k_o=12.5 s2_i_out=13 s2_v_out=13.5 s2_g_out=14"
    assert lines[-1] == "+ s2_c_out=14.5"
    words = " ".join(line[1:] for line in lines[1:]).split()
    assert words[29] == "s2_i_in=0.5"
    assert len(words) == 58
    assert all(len(line) <= cards.LINE_WIDTH for line in lines)


def test_model_line_keeps_eight_digits_and_the_sign():
    section1 = dict(record()["section1"], e=-0.0012345678912)
    line = " ".join(cards.model_lines("m", section1, record()["section2"]))
    assert " e=-0.0012345679 " in line
    assert " c1=6.34e-12 " in line


@pytest.mark.parametrize("change", [
    lambda values: values.pop("tau_c"),
    lambda values: values.update(tau_d=1e-9),
    lambda values: values.update(k_f=float("nan")),
    lambda values: values.update(k_f="3.84"),
    lambda values: values.update(k_f=True),
])
def test_a_bad_parameter_set_fails(change):
    section2 = record()["section2"]
    change(section2)
    with pytest.raises(cards.CardError):
        cards.model_lines("m", record()["section1"], section2)


# Cards from the runs

def test_card_names_its_target_and_gives_each_code():
    runs = cards.collect(str(CASES), ["tt"])
    lines = cards.card_lines("tt", runs["tt"], "tests/cases/cards_runs")
    print("\n".join(lines[:22]))
    assert lines[0] == "* prism-biquad4 model cards, tt"
    assert "'make cards'" in lines[1] and "tests/cases/cards_runs" in lines[1]
    assert "* corner tt: 27 C, 3.3 V, trim code 7" in lines
    assert "*        0   1.00           186.00           374.50         850.0              840.0" in lines
    assert "*        3   0.35           186.00           377.50         330.4              326.5" in lines
    models = [line.split()[1] for line in lines if line.startswith(".model")]
    assert models == [f"prism_biquad4_tt_code{code}" for code in range(4)]
    assert lines[-1] == ""


def test_script_writes_the_card(tmp_path):
    out = tmp_path / "cards"
    result = subprocess.run([sys.executable, str(ROOT / "model" / "cards.py"), "--runs", str(CASES), "--out", str(out),
                             "--corners", "tt"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stderr)
    assert result.returncode == 0
    text = (out / "prism_biquad4_tt.spice").read_text()
    assert text.splitlines()[1].startswith("* Written by 'make cards'")
    assert text.count(".model prism_biquad4_tt_code") == 4


def test_script_writes_nothing_when_a_corner_is_missing(tmp_path):
    out = tmp_path / "cards"
    result = subprocess.run([sys.executable, str(ROOT / "model" / "cards.py"), "--runs", str(CASES), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stderr)
    assert result.returncode == 1
    assert "slow_cold code 0" in result.stderr
    assert not out.exists()


def test_a_missing_record_fails(tmp_path):
    runs = copy_runs(tmp_path)
    (runs / "tt_fc2_code_2" / cards.RECORD).unlink()
    with pytest.raises(cards.CardError, match="file not found"):
        cards.collect(str(runs), ["tt"])


def test_a_garbled_record_fails(tmp_path):
    runs = copy_runs(tmp_path)
    path = runs / "tt_fc2_code_1" / cards.RECORD
    path.write_text(path.read_text()[:-40])
    with pytest.raises(cards.CardError, match="not a readable record"):
        cards.collect(str(runs), ["tt"])


@pytest.mark.parametrize("change, message", [
    (lambda data: data["supply_ua"].update(mode4=-1.0), "not positive"),
    (lambda data: data.update(fc2_code=4), "fc2 code"),
    (lambda data: data.update(corner="nokit"), "corner"),
    (lambda data: data.pop("section2"), "no section2"),
    (lambda data: data.update(fc2_code=0), "a second run"),
])
def test_a_wrong_record_fails(tmp_path, change, message):
    runs = copy_runs(tmp_path)
    path = runs / "tt_fc2_code_3" / cards.RECORD
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(cards.CardError, match=message):
        cards.collect(str(runs), ["tt"])


def test_runs_that_differ_in_trim_code_fail():
    runs = cards.collect(str(CASES), ["tt"])["tt"]
    runs[2] = dict(runs[2], code=8)
    with pytest.raises(cards.CardError, match="trim code"):
        cards.card_lines("tt", runs, "cases")
