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


# Exit status of the whole command

def fake_simulate(missed_figure=None, failed_bench=None):
    """A stand-in for signoff sim that answers every bench at every corner and point asked for."""
    figures = {
        "trim": {"code": 7.0, "f0_error_pct": 0.5, "f0_khz": 1005.0, "f0_ratio_code0": 1.35,
                 "f0_ratio_code15": 0.65, "step_max_pct": 5.0},
        "ac": {"dc_gain_db": -0.3, "peaking_db": 0.1, "f0_khz": 1005.0},
        "dc": {"offset_na": 500.0, "idd_ua": 170.0, "margin_v": 0.5},
        "bias": {"iref_pct": 100.0},
        "offset_terms": {},
    }

    def simulate(config, out, benches, corners, at=(), schematic=False):
        points = [""]
        for pair in at:
            key, values = pair.split("=")
            words = [f"{key}={float(value) if key == 'temp' else value}" for value in values.split(",")]
            points = [f"{point} {word}".strip() for point in points for word in words]
        results, failures = {}, {}
        for bench in benches:
            for corner in corners:
                for point in points:
                    if bench == failed_bench:
                        failures[(bench, corner, point)] = "ngspice failed"
                        continue
                    values = dict(figures[bench])
                    if missed_figure and missed_figure[0] == bench:
                        values[missed_figure[1]] = missed_figure[2]
                    results[(bench, corner, point)] = values
        return results, failures

    return simulate


def run_main(monkeypatch, tmp_path, **fault):
    monkeypatch.setattr(crossings, "simulate", fake_simulate(**fault))
    monkeypatch.setattr(crossings, "ROOT", str(tmp_path))
    monkeypatch.setattr(crossings, "read_toml", lambda path: crossings.tomllib.load(open(ROOT / path, "rb")))
    monkeypatch.setattr(crossings, "write_config", lambda path, corners, codes: None)
    page = tmp_path / "crossings.rst"
    page.write_text(f"Crossings\n=========\n\n{crossings.BEGIN}\n{crossings.END}\n")
    monkeypatch.setattr(sys, "argv", ["crossings.py", "--out", "out", "--page", "crossings.rst"])
    status = crossings.main()
    table = (tmp_path / "out" / "table.txt").read_text()
    print(table.splitlines()[-1])
    return status, table + page.read_text()


def test_all_met_exits_zero(monkeypatch, tmp_path):
    status, table = run_main(monkeypatch, tmp_path)
    assert status == 0
    assert "crossings: 0 crossing figures missed or failed" in table
    assert "No crossing figure was missed and no bench failed." in table
    assert "   * - ss_high_cold" in table


def test_missed_figure_exits_non_zero_after_the_table(monkeypatch, tmp_path):
    status, table = run_main(monkeypatch, tmp_path, missed_figure=("ac", "peaking_db", 2.0))
    assert status == 1
    assert "missed: ss_high_cold: peaking ac.peaking_db = 2" in table
    assert "- missed: ss_high_cold: peaking ac.peaking_db = 2" in table


def test_failed_bench_exits_non_zero(monkeypatch, tmp_path):
    status, table = run_main(monkeypatch, tmp_path, failed_bench="bias")
    assert status == 1
    assert "bias failed: ngspice failed" in table


def test_written_configuration_lists_every_drawn_block(tmp_path):
    limits = crossings.read_toml(crossings.LIMITS)
    path = tmp_path / "xing.toml"
    crossings.write_config(path, limits["corner"], {"tt": 7})
    written = crossings.tomllib.loads(path.read_text())
    cells = {cell["name"]: cell for cell in written["cell"]}
    print(f"crossings: cells {sorted(cells)}")
    assert sorted(cells) == ["bias_cgm", "biquad", "input_buffer", "out_adder"]
    assert all(cell["layout"].startswith("build/gds/") for cell in cells.values())
    assert written["corner"][0]["params"] == {"trim_code": 7}
