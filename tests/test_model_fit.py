# Model fit tests

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "model"), os.path.join(ROOT, "benches")]

import measure  # noqa: E402
import model  # noqa: E402
import model_fit  # noqa: E402

FREQ = np.logspace(2, 8, 301)
S = 2j * math.pi * FREQ
CASES = os.path.join(ROOT, "tests", "cases")


def core_response(tau_a, e, t1, t2, tau_b):
    return 1 / model_fit.core_inverse(S, tau_a, e, t1, t2, tau_b)


# Admittance and one-pole fits

@pytest.mark.parametrize("g, c", [(83e-6, 1.0e-12), (0.12e-6, 14e-15)])
def test_admittance_recovers_conductance_and_capacitance(g, c):
    fitted_g, fitted_c = model_fit.admittance(FREQ, g + S * c)
    assert fitted_g == pytest.approx(g, rel=1e-6)
    assert fitted_c == pytest.approx(c, rel=1e-6)


def test_admittance_keeps_the_sign_of_an_inductive_part():
    _, c = model_fit.admittance(FREQ, 1e-4 - S * 1e-12)
    assert c == pytest.approx(-1e-12, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        model_fit.capacitance(FREQ, 1e-4 - S * 1e-12)


def test_capacitance_of_a_mim_unit():
    assert model_fit.capacitance(FREQ, S * 1.585e-12) == pytest.approx(1.585e-12, rel=1e-6)


@pytest.mark.parametrize("k, tau", [(1.97, 26e-9), (0.5, 3e-9)])
def test_one_pole_recovers_gain_and_time_constant(k, tau):
    fitted_k, fitted_tau = model_fit.one_pole(FREQ, k / (1 + S * tau))
    assert fitted_k == pytest.approx(k, rel=1e-6)
    assert fitted_tau == pytest.approx(tau, rel=1e-6)


def test_one_pole_refuses_an_inverted_response():
    with pytest.raises(measure.MeasureError):
        model_fit.one_pole(FREQ, -2 / (1 + S * 26e-9))


@pytest.mark.parametrize("fit", [model_fit.admittance, model_fit.one_pole])
def test_fits_refuse_garbled_input(fit):
    with pytest.raises(measure.MeasureError):
        fit(FREQ[:-1], 1 + S)
    broken = 1 + S
    broken[10] = np.nan
    with pytest.raises(measure.MeasureError):
        fit(FREQ, broken)
    with pytest.raises(measure.MeasureError):
        fit(FREQ, 1 + S, fmin=1e9, fmax=2e9)


# Core at its ports

def test_feedback_is_removed_exactly():
    open_loop = core_response(12e-9, 0.005, 86e-9, 500e-9, 24e-9)
    bench = open_loop / (1 + 0.2 * open_loop)
    assert np.allclose(model_fit.remove_feedback(bench, 0.2), open_loop, rtol=1e-9)


@pytest.mark.parametrize("e", [-0.009, 0.0053])
def test_core_fit_recovers_loss_and_time_constants(e):
    tau_a, t1, t2, tau_b = 12e-9, 86e-9, 500e-9, 24e-9
    fitted = model_fit.core(FREQ, core_response(tau_a, e, t1, t2, tau_b), tau_a)
    assert fitted[0] == pytest.approx(e, abs=1e-6)
    assert fitted[1] == pytest.approx(t1, rel=1e-4)
    assert fitted[2] == pytest.approx(t2, rel=1e-4)
    assert fitted[3] == pytest.approx(tau_b, rel=1e-3)
    assert fitted[4] < 1e-4


def test_core_fit_names_the_longer_time_constant_t2():
    tau_a, t1, t2, tau_b = 12e-9, 86e-9, 400e-9, 30e-9
    fitted = model_fit.core(FREQ, core_response(tau_a, 0.002, t1, t2, tau_b), tau_a)
    assert fitted[2] > fitted[3]
    assert fitted[2] == pytest.approx(t2, rel=1e-4)


def test_core_fit_reports_an_unmodelled_pole():
    tau_a, t1, t2, tau_b = 12e-9, 86e-9, 500e-9, 24e-9
    response = core_response(tau_a, 0.005, t1, t2, tau_b) / (1 + S * 40e-9)
    assert model_fit.core(FREQ, response, tau_a)[4] > 0.01


def test_core_fit_refuses_a_flat_response():
    with pytest.raises(measure.MeasureError):
        model_fit.core(FREQ, np.full(len(FREQ), 2.0 + 0j), 12e-9)


# Closed loop

def test_loop_poles_of_the_ideal_second_order_loop():
    t1, t2, e, k = 86e-9, 430e-9, -0.009, 2.0
    f0, q = model_fit.loop_poles(0.0, t1, e, t2, 0.0, 0.0, k)
    assert f0 == pytest.approx(math.sqrt((k + e) / (t1 * t2)) / (2 * math.pi), rel=1e-9)
    assert q == pytest.approx(math.sqrt((k + e) * t1 * t2) / (t2 + e * t1), rel=1e-9)


def test_loop_poles_raise_q_with_node_lags():
    plain = model_fit.loop_poles(0.0, 86e-9, 0.005, 500e-9, 0.0, 0.0, 1.96)
    lagged = model_fit.loop_poles(12e-9, 86e-9, 0.005, 500e-9, 24e-9, 26e-9, 1.96)
    assert lagged[1] > plain[1]
    assert lagged[0] < plain[0]


def test_loop_poles_refuse_positive_feedback():
    with pytest.raises(measure.MeasureError):
        model_fit.loop_poles(12e-9, 86e-9, 0.005, 500e-9, 24e-9, 26e-9, -1.0)


# Netlist reading of the model bench

@pytest.mark.parametrize("text, value", [("200k", 2e5), ("1p", 1e-12), ("20f", 2e-14), ("1meg", 1e6), ("2.5e-3", 2.5e-3)])
def test_spice_number(text, value):
    assert model.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "k20", "1x", "1..2"])
def test_spice_number_refuses_garbage(text):
    with pytest.raises(measure.MeasureError):
        model.spice_number(text)


def test_sensed_filter_breaks_nets_a_and_c_at_every_block_pin():
    lines, wire_load = model.sensed_filter("n_")
    sources = [line.split()[0] for line in lines if line.startswith("vs_")]
    assert sorted(sources) == ["vs_n_xadd_a", "vs_n_xadd_c", "vs_n_xcore_a", "vs_n_xcore_c", "vs_n_xin_a"]
    assert wire_load == {"a": pytest.approx(20e-15), "c": pytest.approx(20e-15)}


@pytest.mark.parametrize("name, flat", [("core_flat.spice", True), ("core_schematic.spice", False)])
def test_mim_units_are_counted_on_each_state(name, flat):
    with open(os.path.join(CASES, name)) as handle:
        assert model.mim_units(handle.read(), flat) == (2, 3, 28.0, 28.0)


def test_mim_units_refuse_mixed_sizes():
    with open(os.path.join(CASES, "core_flat.spice")) as handle:
        text = handle.read().replace("l=28 w=28\nX9", "l=27 w=28\nX9", 1)
    with pytest.raises(measure.MeasureError):
        model.mim_units(text, True)


def test_read_dc_keeps_one_label_and_refuses_garbage():
    log = "dc corner_vc = 1.82\ndc trim_vc = 1.79\ndc corner_icore = 2.6E-05\n"
    assert model.read_dc(log, "corner") == {"vc": 1.82, "icore": 2.6e-05}
    with pytest.raises(measure.MeasureError):
        model.read_dc("dc corner_vc = nan\n", "corner")
    with pytest.raises(measure.MeasureError):
        model.read_dc("dc corner_vc = 1.8.2\n", "corner")


@pytest.mark.parametrize("line, device, sizes", [
    ("XR1 ref vss vss sky130_fd_pr__res_high_po w=0.69 l=142", "sky130_fd_pr__res_high_po", "w=0.69 l=142"),
    ("X0 ref vss vss sky130_fd_pr__res_high_po_0p69 l=142", "sky130_fd_pr__res_high_po_0p69", "l=142"),
])
def test_resistor_probe_takes_the_unit_as_written(line, device, sizes):
    text = f".subckt bias_cgm vdd vss nbias pbias\nXM1 nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20\n{line}\n.ends\n"
    probe = model.resistor_probe(text)
    print(probe[-1])
    assert probe[-1] == f"xres rprobe 0 0 {device} {sizes}"


def test_resistor_probe_refuses_a_bias_without_resistor():
    text = ".subckt bias_cgm vdd vss nbias pbias\nXM1 nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20\n.ends\n"
    with pytest.raises(measure.MeasureError):
        model.resistor_probe(text)
