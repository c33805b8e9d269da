# Error budget tests

import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "model"), os.path.join(ROOT, "benches")]

import budget  # noqa: E402
import measure  # noqa: E402

BASE = {
    "i_sensor": 10e-6, "v_pin": 0.96, "g_in": 99e-6, "c_in": 0.56e-12, "k_in": 1.005, "rho_a": 0.998,
    "tau_a": 12.7e-9, "c1": 7.92e-12, "c1_par": 1.36e-12, "gm1": 92e-6, "i1": 21e-6, "e": 0.0053,
    "tau_b": 24.5e-9, "c2": 47.5e-12, "c2_par": 2.24e-12, "gm2": 98.4e-6, "i2": 26.4e-6, "rho_c": 0.997,
    "tau_c": 26.6e-9, "k_f": 1.969, "k_o": 1.981, "i_out": 10.6e-6, "v_out": 0.966, "g_out": 0.12e-6,
    "c_out": 13e-15,
}


def moved(**changes):
    values = dict(BASE)
    values.update(changes)
    return values


def test_unmoved_corner_gives_the_typical_set_everywhere():
    sets, scales = budget.variants(BASE, dict(BASE), 67e3, 67e3)
    assert scales == {"r_scale": 1.0, "share": 1.0}
    for values in sets.values():
        assert values == pytest.approx(BASE)


def test_r_group_scales_gm_as_one_over_r():
    corner = moved(gm1=BASE["gm1"] / 1.1, gm2=BASE["gm2"] / 1.1, i1=BASE["i1"] / 1.21, i2=BASE["i2"] / 1.21)
    sets, scales = budget.variants(BASE, corner, 67e3, 67e3 * 1.1)
    assert scales["r_scale"] == pytest.approx(1 / 1.1)
    assert sets["R"]["gm1"] == pytest.approx(corner["gm1"])
    assert sets["R"]["gm2"] == pytest.approx(corner["gm2"])
    # every current tracked the bias, so nothing is left for the share or the mirrors
    assert scales["share"] == pytest.approx(1.0)
    assert sets["mirror"]["gm1"] == pytest.approx(BASE["gm1"])
    assert sets["mirror"]["gm2"] == pytest.approx(BASE["gm2"])


@pytest.mark.parametrize("ratio", [1.21, 1 / 1.21])
def test_bias_share_follows_the_fixed_part_of_x2(ratio):
    # X1 tracks the bias by ratio, X2 holds its current
    corner = moved(i1=BASE["i1"] * ratio)
    _, scales = budget.variants(BASE, corner, 67e3, 67e3)
    assert scales["share"] == pytest.approx(ratio ** -0.5)


def test_split_gives_each_term_and_the_residue():
    figures = {"typical": 1e6, "R": 1.09e6, "C": 1.13e6, "mirror": 0.985e6, "bias share": 0.95e6,
               "loss": 1.001e6, "all": 1.16e6}
    terms, total, residue = budget.split(figures)
    assert terms["R"] == pytest.approx(100 * math.log(1.09))
    assert terms["bias share"] == pytest.approx(100 * math.log(0.95))
    assert total == pytest.approx(100 * math.log(1.16))
    product = 1.09 * 1.13 * 0.985 * 0.95 * 1.001
    assert residue == pytest.approx(100 * math.log(1.16 / product))


def test_split_of_independent_groups_leaves_no_residue():
    figures = {"typical": 1e6, "R": 1.1e6, "C": 0.9e6, "mirror": 1e6, "bias share": 1e6, "loss": 1e6}
    figures["all"] = 1e6 * 1.1 * 0.9
    assert budget.split(figures)[2] == pytest.approx(0.0, abs=1e-9)


def test_split_and_variants_refuse_missing_figures():
    with pytest.raises(measure.MeasureError):
        budget.split({"typical": 1e6, "all": 1.1e6})
    broken = dict(BASE)
    del broken["e"]
    with pytest.raises(measure.MeasureError):
        budget.variants(BASE, broken, 67e3, 67e3)
    with pytest.raises(measure.MeasureError):
        budget.variants(BASE, dict(BASE), 0.0, 67e3)


def test_read_record_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        budget.read_record(str(tmp_path / "missing.json"))
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", ')
    with pytest.raises(measure.MeasureError):
        budget.read_record(str(garbled))
