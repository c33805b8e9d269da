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


# Core netlist in $SIGNOFF_NETLIST

SCHEMATIC_CORE = """* The cells of bench drift
.subckt int_lossy vdd vss in out nbias
XMPC x1 in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=34 l=6
.ends int_lossy
.subckt biquad vdd vss in out nbias pbias
XLOSSY vdd vss in b nbias int_lossy
XLOSSLESS vdd vss b out pbias
+ int_lossless
.ends biquad
"""

FLAT_CORE = """* The cells of bench drift
.subckt biquad vdd vss in out nbias pbias
X0 xlossy_x1 in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=34 l=6
X1 b xlossy_x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=13 l=8
X2 xlossless_x2 b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=43 l=6
Cw0 xlossy_x1 vss 1.2e-14
Cw1 b vss 3.1e-15
.ends biquad
"""


def test_schematic_core_is_named_by_its_integrators():
    flat, core, nets = trim.core_netlist(SCHEMATIC_CORE)
    assert not flat
    assert core == "schematic biquad of int_lossy, int_lossless"
    assert "b" in nets


def test_flat_core_counts_its_devices_and_capacitors():
    flat, core, nets = trim.core_netlist(FLAT_CORE)
    assert flat
    assert "3 devices and 2 capacitors" in core
    assert set(trim.FLAT_NETS) <= nets


def test_netlist_without_core_fails():
    with pytest.raises(MeasureError):
        trim.core_netlist(SCHEMATIC_CORE.replace("biquad", "other"))


def test_core_without_devices_fails():
    with pytest.raises(MeasureError):
        trim.core_netlist(".subckt biquad vdd vss in out nbias pbias\nCw0 in vss 1f\n.ends biquad\n")


# Headroom replicas in the fixture's filter

def test_inner_nets_take_their_extracted_names_on_a_flat_core():
    assert trim.dut_node("xcore.xlossy.x1", flat=False) == "xdut.xcore.xlossy.x1"
    assert trim.dut_node("xcore.xlossy.x1", flat=True) == "xdut.xcore.xlossy_x1"
    assert trim.dut_node("xcore.b", flat=True) == "xdut.xcore.b"
    assert trim.dut_node("a", flat=True) == "xdut.a"
    assert trim.dut_node("vdd", flat=True) == "vdd"
    assert trim.dut_node("iin", flat=True) == "iin"
    assert trim.dut_node("iout", flat=False) == "iout"


def test_replicas_read_the_filter_through_copies_only():
    for flat in (False, True):
        lines = [line for line in trim.replica_lines(flat) if line and line[0] != "*"]
        copies = [line.split() for line in lines if line[0] in "eE"]
        replicas = [line.split() for line in lines if line[0] in "xX"]
        assert {words[3] for words in copies} >= {"vdd", "xdut.a", "xdut.c", "xdut.xcore.b"}
        assert all(node.startswith("copy_") or node == "0" for words in replicas for node in words[1:5])
        assert any(("xlossy_x1" in line) == flat for line in lines)


def test_no_headroom_probe_reaches_into_the_core():
    print(f"checking {len(trim.HEADROOM_DEVICES)} headroom probes")
    lines = trim.margin_lines(7)
    assert not any("xcore" in line for line in lines)
    names = {line.split()[0].lower() for line in trim.replica_lines(False) if line.startswith(("x", "X"))}
    replicas = [device.split(".")[0] for device in trim.HEADROOM_DEVICES if not device.startswith("xdut.")]
    assert set(replicas) == names


def test_included_core_is_read(tmp_path):
    (tmp_path / "biquad.spice").write_text(FLAT_CORE)
    (tmp_path / "cells.spice").write_text(f'* The cells of bench drift\n.include "{tmp_path / "biquad.spice"}"\n')
    flat, _, _ = trim.core_netlist(trim.netlist_text(str(tmp_path / "cells.spice")))
    assert flat


# Leaf blocks, schematic or extracted

LEAF_SCHEMATIC = """.subckt input_buffer vss iin out
XMD iin iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=5
XMC out iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=5
.ends input_buffer
"""
LEAF_EXTRACTED = """* input_buffer, extracted by Magic
.subckt input_buffer vss iin out
X0 out iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5
X1 iin iin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=5
C0 iin vss 12.5f
C1 out vss 9.1f
C2 iin out 1.2f
.ends
"""


def test_leaf_is_named_schematic_or_extracted():
    assert trim.leaf_netlist(LEAF_SCHEMATIC, "input_buffer") == "schematic input_buffer of 2 devices"
    assert trim.leaf_netlist(LEAF_EXTRACTED, "input_buffer") == "input_buffer of 2 devices and 3 capacitors, as extracted"


def test_leaf_missing_or_empty_fails():
    with pytest.raises(MeasureError):
        trim.leaf_netlist(LEAF_SCHEMATIC, "out_adder")
    with pytest.raises(MeasureError):
        trim.leaf_netlist(".subckt input_buffer vss iin out\nC0 iin vss 1f\n.ends\n", "input_buffer")
