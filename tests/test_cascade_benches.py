# Cascade bench and offset script tests

import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"
CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(BENCHES))

import cascade_measure  # noqa: E402


def elements(path):
    """Element lines of a netlist, split into words, with continuations joined."""
    text = path.read_text().replace("\n+", " ")
    return [line.split() for line in text.splitlines() if line.strip() and line.strip()[0] not in "*.+"]


def subckt(path, name):
    """(ports, instance lines) of one subcircuit."""
    text = path.read_text().replace("\n+", " ")
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    assert match, f"{name} not in {path}"
    body = [line.split() for line in match.group(2).splitlines() if line.strip() and line.strip()[0] not in "*."]
    return match.group(1).split(), body


# Top-level wiring of the cascade

def flat_cascade(pins):
    """prism_biquad4 with its macro opened, as instance words with nets named by pins."""
    ports, body = subckt(CELLS / "prism_biquad4.spice", "prism_biquad4")
    outer = dict(zip(ports, pins))
    lines = []
    for words in body:
        if words[-1] == "prism_biquad":
            macro_ports, macro_body = subckt(CELLS / "prism_biquad.spice", "prism_biquad")
            inner = dict(zip(macro_ports, [outer.get(net, net) for net in words[1:-1]]))
            lines += [[line[0], *[inner.get(net, net) for net in line[1:-1]], line[-1]] for line in macro_body]
        else:
            lines.append([words[0], *[outer.get(net, net) for net in words[1:-1]], words[-1]])
    return sorted(lines)


def deck_cells(path):
    names = {"bias_cgm", "input_buffer", "biquad", "out_adder", "mode_control", "mode_steering",
             "section2_bias", "section2"}
    return sorted(words for words in elements(path) if words[0][0] in "xX" and words[-1] in names)


def test_mode_change_deck_is_prism_biquad4():
    pins = ["vdd", "0", "iin", "iout", "trim0", "trim1", "trim2", "trim3", "order4", "fc2_0", "fc2_1"]
    print("comparing mode_change.sp with prism_biquad4 and prism_biquad")
    assert deck_cells(BENCHES / "mode_change.sp") == flat_cascade(pins)


def test_startup_deck_is_prism_biquad4_strapped():
    # default code 0111, order4 high, fc2 code 0
    pins = ["vdd", "0", "iin", "iout", "vdd", "vdd", "vdd", "0", "vdd", "0", "0"]
    print("comparing cascade_startup.sp with prism_biquad4 and prism_biquad")
    assert deck_cells(BENCHES / "cascade_startup.sp") == flat_cascade(pins)


def included_cells(path):
    return [line.split()[1] for line in path.read_text().splitlines()
            if line.lower().startswith(".include ../cells/")]


@pytest.mark.parametrize("deck", ["mode_change.sp", "cascade_startup.sp"])
def test_decks_include_the_fixture_cells(deck):
    fixture = set(included_cells(BENCHES / "cascade_fixture.spice")) - {"../cells/prism_biquad4.spice"}
    assert set(included_cells(BENCHES / deck)) == fixture


def wire_lines(path, prefixes=()):
    """Wire-load instances, with the fixture's hierarchy taken off their nets."""
    def net_name(net):
        for prefix in prefixes:
            if net.startswith(prefix):
                return net[len(prefix):]
        return net

    return sorted([words[-1], *map(net_name, words[1:-1])] for words in elements(path)
                  if words[-1] in ("wires", "section2_wires"))


@pytest.mark.parametrize("deck", ["mode_change.sp", "cascade_startup.sp"])
def test_decks_load_the_fixture_wires(deck):
    fixture = wire_lines(BENCHES / "cascade_fixture.spice", prefixes=("xdut.xmacro.", "xdut."))
    assert len(fixture) == 2
    assert wire_lines(BENCHES / deck) == fixture


# Replicas of the mode-change bench

def size(words, key):
    return float(next(word for word in words if word.startswith(f"{key}="))[len(key) + 1:])


@pytest.mark.parametrize("replica, cell, devices, current", [
    ("XREPLICA_REF", "bias_cgm", ["XM1A", "XM1B"], "iref"),
    ("XREPLICA_X2", "int_lossless", ["XMND"], "ix2"),
])
def test_replica_scale_is_its_gate_count(replica, cell, devices, current):
    deck = BENCHES / "mode_change.sp"
    copy = next(words for words in elements(deck) if words[0] == replica)
    originals = [words for words in elements(CELLS / f"{cell}.spice") if words[0] in devices]
    assert len(originals) == len(devices)
    assert all(words[5] == copy[5] and size(words, "l") == size(copy, "l") for words in originals)
    gates = sum(size(words, "w") for words in originals) / size(copy, "w")
    scale = re.search(rf"^let {current} = (\d+) \* i\(", deck.read_text(), re.M)
    print(f"{replica}: {gates:g} gates of {cell}, deck scales by {scale and scale.group(1)}")
    assert gates.is_integer()
    assert scale and int(scale.group(1)) == gates


# Tone frequency

def test_tone_deck_follows_the_nominal_ratios():
    text = (BENCHES / "cascade_tone.sp").read_text()
    match = re.search(r"\.param tone_hz = \{(.*)\}", text)
    assert match
    frequencies = [float(value) * 1e3 for value in re.findall(r"\b(\d+)k\b", match.group(1))]
    print(f"deck tones {frequencies}")
    assert frequencies == [0.1 * ratio * 1e6 for ratio in cascade_measure.NOMINAL_RATIOS]
    thresholds = [float(value) for value in re.findall(r"fc2_code < ([\d.]+)", match.group(1))]
    assert thresholds == [0.5, 1.5, 2.5]


# Configuration

def test_configuration_runs_the_cascade_on_the_extracted_macro():
    # The second-order rows stay in the configuration of prism_biquad, so this one holds only
    # the cascade's benches, on the same extracted cells and ngspice settings.
    with open(ROOT / "signoff" / "prism_biquad.toml", "rb") as handle:
        second = tomllib.load(handle)
    with open(ROOT / "signoff" / "prism_biquad4.toml", "rb") as handle:
        fourth = tomllib.load(handle)
    names = sorted(bench["name"] for bench in fourth["bench"])
    print(f"fourth-order benches {names}")
    assert names == sorted(["cascade_ac", "cascade_tone", "cascade_dc", "mode_change", "cascade_startup", "cascade_iout_range",
                            "mode4_model"])
    assert not set(names) & {bench["name"] for bench in second["bench"]}
    assert fourth["cell"] == second["cell"]
    assert fourth["spice"]["init"] == second["spice"]["init"]
    assert all(deck_bench(bench) for bench in fourth["bench"])


def deck_bench(bench):
    """True where a bench's deck or command names a file that exists."""
    path = bench.get("deck") or bench.get("command", "").split()[-1]
    return (ROOT / path).is_file()


# Offset sigma script

def run_offset(folder, *arguments):
    result = subprocess.run([sys.executable, str(BENCHES / "cascade_offset.py"), "--runs", str(folder), *arguments],
                            cwd=ROOT, capture_output=True, text=True, timeout=30)
    print(f"cascade_offset.py: exit {result.returncode}, {result.stderr.strip()}")
    return result


def write_runs(folder, groups, figure="mode4_offset_na"):
    for group, values in groups.items():
        for sample, value in enumerate(values, 1):
            run = folder / f"{group}_sample_{sample}"
            run.mkdir(parents=True)
            (run / "run.log").write_text(f"No. of Data Rows : 301\nmode2_offset_na = 700.0\n{figure} = {value}\n")
    return folder


def test_offset_sigma_from_the_case_logs():
    result = run_offset(CASES / "cascade_offset_runs", "--samples", "3")
    assert result.returncode == 0
    assert result.stdout == "offset_sigma_na = 150\n"


def test_offset_sigma_of_the_second_order_figure():
    result = run_offset(CASES / "cascade_offset_runs", "--samples", "3", "--figure", "mode2_offset_na")
    assert result.returncode == 0
    assert float(result.stdout.split(" = ")[1]) == pytest.approx(float(np.std([512.5, 790.0, 655.0], ddof=1)))


def test_offset_sigma_of_thirty_samples(tmp_path):
    rng = np.random.default_rng(7)
    values = 1200 + 330 * rng.standard_normal(30)
    result = run_offset(write_runs(tmp_path, {"tt_fc2_code_0": values}))
    assert result.returncode == 0
    assert float(result.stdout.split(" = ")[1]) == pytest.approx(float(np.std(values, ddof=1)), rel=1e-5)


@pytest.mark.parametrize("order", [1, -1])
def test_offset_sigma_takes_the_widest_group(tmp_path, order):
    narrow = [1000 + 100 * math.sin(index) for index in range(30)]
    wide = [1000 + 300 * math.sin(index) for index in range(30)]
    groups = dict(list({"tt_fc2_code_0": narrow, "tt_fc2_code_3": wide}.items())[::order])
    result = run_offset(write_runs(tmp_path, groups))
    assert result.returncode == 0
    assert float(result.stdout.split(" = ")[1]) == pytest.approx(float(np.std(wide, ddof=1)), rel=1e-5)


@pytest.mark.parametrize("case", ["no_folder", "no_samples", "short", "missing_figure", "garbled", "missing_log"])
def test_offset_sigma_rejects(tmp_path, case):
    values = [1000.0 + index for index in range(30)]
    folder = tmp_path / "cascade_ac"
    if case == "no_folder":
        pass
    elif case == "no_samples":
        (folder / "tt_fc2_code_0").mkdir(parents=True)
    elif case == "short":
        write_runs(folder, {"tt_fc2_code_0": values[:29]})
    else:
        write_runs(folder, {"tt_fc2_code_0": values})
        log = folder / "tt_fc2_code_0_sample_7" / "run.log"
        if case == "missing_figure":
            log.write_text("mode2_offset_na = 700.0\n")
        elif case == "garbled":
            log.write_text("mode4_offset_na = 1.2.3\n")
        else:
            log.unlink()
    result = run_offset(folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr
