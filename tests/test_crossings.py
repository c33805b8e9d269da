# Crossing command tests

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402


# Crossing corners from the specification

def test_six_crossings_at_the_low_supply():
    limits = crossings.read_toml(crossings.LIMITS)
    corners = {corner["name"]: corner for corner in limits["corner"]}
    found, low_vdd = crossings.crossing_corners(corners, limits["spec"])
    print(f"crossings: {[corner['name'] for corner in found]} at {low_vdd} V")
    assert low_vdd == 2.97
    assert len(found) == 6
    by_name = {corner["name"]: corner for corner in found}
    assert by_name["ff_high_cold"]["res"] == corners["slow_cold"]["res"]
    assert by_name["ss_low_hot"]["cap"] == corners["fast_hot"]["cap"]
    assert {corner["temp"] for corner in found} == {-40, 125}
    assert len({crossings.passives(corner) for corner in found}) == 4


# Output of signoff sim

SIM_OUTPUT = """ac ss_low_cold: dc_gain_db=-0.31, peaking_db=0.52, f0_khz=1068
ac ss_low_cold temp=27.0 vdd=3.3: dc_gain_db=-0.33, peaking_db=0.42, f0_khz=988.58
dc tt mismatch: offset_na=265.45..1326.1(sigma 262)
bias ff_high_hot: the deck of bench bias does not instantiate bias_cgm
row startup, met on the schematic: 100 % (at least 95, at most 105) at tt
Not a sign-off.
"""


def test_results_are_keyed_by_bench_corner_and_point():
    figures, failures = crossings.read_results(SIM_OUTPUT)
    assert figures[("ac", "ss_low_cold", "")]["f0_khz"] == 1068
    assert figures[("ac", "ss_low_cold", "temp=27.0 vdd=3.3")]["peaking_db"] == 0.42
    assert ("dc", "tt", "") not in figures
    assert list(failures) == [("bias", "ff_high_hot", "")]


# Rows at a crossing

ROWS = [
    {"name": "startup", "figure": "startup.iref_pct", "min": 95.0, "max": 105.0},
    {"name": "peaking_mismatch", "figure": "ac.peaking_db", "max": 1.0, "samples": 30},
    {"name": "trimmed_headroom", "figure": "drift.margin_v", "min": 0.15},
    {"name": "supply_current", "figure": "dc.idd_ua", "max": 300.0, "corners": ["tt"]},
]


def test_rows_are_judged_on_the_crossing_benches():
    missed = crossings.judge(ROWS, "ss_low_hot", {"bias.iref_pct": 3.0, "ac.peaking_db": 2.0,
                                                  "dc.margin_v": 0.1, "dc.idd_ua": 310.0})
    assert len(missed) == 3
    assert missed[0].startswith("ss_low_hot: startup bias.iref_pct = 3")
    assert "trimmed_headroom" in missed[1]
    assert missed[2].endswith("(the row holds at tt only)")


def test_met_rows_are_quiet():
    assert crossings.judge(ROWS, "ff_low_hot", {"bias.iref_pct": 100.0, "dc.margin_v": 0.8}) == []
