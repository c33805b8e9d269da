# Cascade model bench tests

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import cascade_model  # noqa: E402
import model_fit  # noqa: E402
from measure import MeasureError  # noqa: E402

FREQ = np.logspace(2, 8, 301)
S = 2j * math.pi * FREQ


def node(g, c, g_rise=0.0, tau_rise=1e-7, g_share=0.0, tau_share=1e-5):
    return g + S * c + g_rise * S * tau_rise / (1 + S * tau_rise) + g_share / (1 + S * tau_share)


# Node admittance

@pytest.mark.parametrize("values", [
    (11.3e-6, 0.26e-12, 0.94e-6, 180e-9, 6.95e-6, 37e-6),
    (21.5e-6, 0.31e-12, 0.63e-6, 720e-9, 0.0, 1e-5),
    (11.1e-6, 0.25e-12, 0.0, 1e-7, 3.0e-6, 70e-6),
])
def test_node_admittance_recovers_both_terms(values):
    g, c, g_rise, tau_rise, g_share, tau_share, worst = model_fit.node_admittance(FREQ, node(*values))
    print(f"fitted {g:.4g} {c:.4g} {g_rise:.4g} {tau_rise:.4g} {g_share:.4g} {tau_share:.4g}, worst {worst:.2g}")
    assert worst < 1e-6
    assert (g, c) == (pytest.approx(values[0], rel=1e-4), pytest.approx(values[1], rel=1e-4))
    for fitted, true, scale in ((g_rise, values[2], values[0]), (g_share, values[4], values[0])):
        assert fitted == pytest.approx(true, abs=1e-4 * scale)
    if values[2]:
        assert tau_rise == pytest.approx(values[3], rel=1e-3)
    if values[4]:
        assert tau_share == pytest.approx(values[5], rel=1e-3)


def test_node_admittance_tells_the_share_from_the_rise():
    rising = model_fit.node_admittance(FREQ, node(11e-6, 0.25e-12, g_rise=2e-6, tau_rise=200e-9))
    falling = model_fit.node_admittance(FREQ, node(11e-6, 0.25e-12, g_share=2e-6, tau_share=200e-9))
    assert rising[2] == pytest.approx(2e-6, rel=1e-3) and rising[4] < 1e-9
    assert falling[4] == pytest.approx(2e-6, rel=1e-3) and falling[2] < 1e-9
    assert falling[0] == pytest.approx(11e-6, rel=1e-4)


@pytest.mark.parametrize("response", [
    node(11e-6, 0.25e-12) * np.where(FREQ > 1e5, np.nan, 1.0),
    -node(11e-6, 0.25e-12),
    np.zeros(len(FREQ), dtype=complex),
])
def test_node_admittance_refuses_a_bad_response(response):
    with pytest.raises(MeasureError):
        model_fit.node_admittance(FREQ, response)


def test_node_admittance_needs_equal_lengths():
    with pytest.raises(MeasureError):
        model_fit.node_admittance(FREQ[:-1], node(11e-6, 0.25e-12))


# Wiring of the in-circuit cascade

CELL = """
.subckt pair vdd vss in out bias
XONE vdd vss in mid bias first
XTWO vdd vss mid out bias second w=2
.ends pair
"""


def test_expand_senses_each_block_pin_on_a_sensed_net():
    lines, nets = cascade_model.expand(CELL, "pair", {"vdd": "vdd", "vss": "0", "in": "n_in", "out": "n_out",
                                                      "bias": "n_bias"}, "p_", ("in", "mid"))
    print("\n".join(lines))
    assert lines == [
        "vs_p_xone_in n_in p_in_xone 0",
        "vs_p_xone_mid p_mid p_mid_xone 0",
        "xp_xone vdd 0 p_in_xone p_mid_xone n_bias first",
        "vs_p_xtwo_mid p_mid p_mid_xtwo 0",
        "xp_xtwo vdd 0 p_mid_xtwo n_out n_bias second w=2",
    ]
    assert nets["mid"] == "p_mid" and nets["in"] == "n_in"


def test_expand_refuses_an_unwired_port_or_a_bare_element():
    with pytest.raises(MeasureError, match="bias"):
        cascade_model.expand(CELL, "pair", {"vdd": "vdd", "vss": "0", "in": "a", "out": "b"}, "p_")
    with pytest.raises(MeasureError, match="can't wire"):
        cascade_model.expand(CELL.replace("XTWO", "RTWO"), "pair",
                             {"vdd": "vdd", "vss": "0", "in": "a", "out": "b", "bias": "c"}, "p_")


def test_fc2_pins_follow_the_code():
    assert cascade_model.fc2_lines(2, 3.3) == ["alter vfc2_0 dc = 0", "alter vfc2_1 dc = 3.3"]
    assert cascade_model.fc2_lines(1, 2.97) == ["alter vfc2_0 dc = 2.97", "alter vfc2_1 dc = 0"]
