# Cascade measurement tests

import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cascade_measure  # noqa: E402
from measure import MeasureError  # noqa: E402


# Signal builders

def ac_grid():
    return np.logspace(2, 8, 6 * 50 + 1)


def lowpass(freq, f0, q, gain=1.0, delay=0.0):
    s = 2j * math.pi * freq
    x = s / (2 * math.pi * f0)
    return gain * np.exp(-s * delay) / (x * x + x / q + 1)


def settling_record(initial, final, event_time, tau, ring_hz=0.0, stop=60e-6, step=5e-9):
    """Exponential, or ringing, move from initial to final starting at event_time."""
    time = np.arange(0.0, stop + step / 2, step)
    after = np.clip(time - event_time, 0, None)
    response = 1 - np.exp(-after / tau) * np.cos(2 * math.pi * ring_hz * after)
    return time, initial + (final - initial) * np.where(time >= event_time, response, 0.0)


# fc2 code from the environment

@pytest.mark.parametrize("text, code", [("0", 0), ("3", 3), ("2.0", 2), (" 1 ", 1)])
def test_code_read_from_environment(text, code):
    assert cascade_measure.fc2_code({"SIGNOFF_FC2_CODE": text}) == code


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_FC2_CODE": ""}, {"SIGNOFF_FC2_CODE": "two"},
                                         {"SIGNOFF_FC2_CODE": "4"}, {"SIGNOFF_FC2_CODE": "-1"},
                                         {"SIGNOFF_FC2_CODE": "1.5"}, {"SIGNOFF_FC2_CODE": "nan"}])
def test_code_missing_or_garbled_fails(environment):
    with pytest.raises(MeasureError) as error:
        cascade_measure.fc2_code(environment)
    print(f"{environment}: {error.value}")
    assert "SIGNOFF_FC2_CODE" in str(error.value)


def test_nominal_ratios_fall_with_the_code():
    ratios = [cascade_measure.nominal_ratio(code) for code in range(4)]
    assert ratios == [1.00, 0.71, 0.50, 0.35]
    with pytest.raises(MeasureError):
        cascade_measure.nominal_ratio(4)


# Stop band

def test_stopband_of_a_butterworth_pair():
    freq = ac_grid()
    gain = lowpass(freq, 1e6, 1 / math.sqrt(2), gain=0.9)
    known = 10 * math.log10(1 + 10 ** 4)
    depth = cascade_measure.stopband_db(freq, gain, 10e6)
    print(f"stop band {depth:.3f} dB (known {known:.3f} dB)")
    assert depth == pytest.approx(known, abs=0.05)


def test_stopband_of_a_fourth_order_is_twice_as_deep():
    freq = ac_grid()
    gain = lowpass(freq, 1e6, 1 / math.sqrt(2)) * lowpass(freq, 1e6, 1 / math.sqrt(2))
    assert cascade_measure.stopband_db(freq, gain, 10e6) == pytest.approx(2 * 10 * math.log10(1 + 10 ** 4), abs=0.1)


def test_stopband_outside_the_sweep_fails():
    freq = np.logspace(2, 6.5, 226)
    with pytest.raises(MeasureError):
        cascade_measure.stopband_db(freq, lowpass(freq, 1e6, 0.707), 10e6)


# Section 2 from the two sweeps

def test_section_response_is_the_ratio():
    freq = ac_grid()
    first = lowpass(freq, 1e6, 0.707, gain=0.97)
    second = lowpass(freq, 0.5e6, 0.68)
    got_freq, response = cascade_measure.section_response(freq, first * second, freq, first)
    np.testing.assert_allclose(got_freq, freq)
    np.testing.assert_allclose(response, second, rtol=1e-12)


def test_section_response_needs_shared_frequencies():
    freq = ac_grid()
    gain = lowpass(freq, 1e6, 0.707)
    with pytest.raises(MeasureError):
        cascade_measure.section_response(freq, gain, freq * 1.001, gain)
    with pytest.raises(MeasureError):
        cascade_measure.section_response(freq[:-1], gain[:-1], freq, gain)


# Second-order fit with a delay

@pytest.mark.parametrize("q", [0.5, 0.62, 0.707, 1.0])
@pytest.mark.parametrize("delay", [0.0, 60e-9])
def test_fit_recovers_q_f0_and_delay(q, delay):
    freq = ac_grid()
    response = lowpass(freq, 0.35e6, q, gain=1.01, delay=delay)
    gain, f0, fitted_q, fitted_delay, error = cascade_measure.fit_lowpass_delay(freq, response, 30e3, 350e3)
    print(f"q {q}, delay {delay * 1e9:.0f} ns: fitted q {fitted_q:.5f}, f0 {f0 / 1e3:.3f} kHz, "
          f"delay {fitted_delay * 1e9:.3f} ns, error {error:.2e}")
    assert fitted_q == pytest.approx(q, rel=2e-3)
    assert f0 == pytest.approx(0.35e6, rel=2e-3)
    assert gain == pytest.approx(1.01, rel=1e-3)
    assert fitted_delay == pytest.approx(delay, abs=1e-9)
    assert error < 1e-3


def test_fit_takes_a_far_pole_as_delay():
    # a real pole at 30 times f0 looks like a delay of about 1/(2 pi 30 f0) in the band
    freq = ac_grid()
    response = lowpass(freq, 0.5e6, 0.707) / (1 + 1j * freq / 15e6)
    _, _, q, delay, error = cascade_measure.fit_lowpass_delay(freq, response, 50e3, 0.5e6)
    print(f"fitted q {q:.4f}, delay {delay * 1e9:.2f} ns, error {error:.2e}")
    assert q == pytest.approx(0.707, rel=0.02)
    assert delay == pytest.approx(1 / (2 * math.pi * 15e6), rel=0.1)
    assert error < 5e-3


def test_fit_rejects_a_narrow_band_and_bad_input():
    freq = ac_grid()
    response = lowpass(freq, 1e6, 0.707)
    with pytest.raises(MeasureError):
        cascade_measure.fit_lowpass_delay(freq, response, 1e6, 1.05e6)
    with pytest.raises(MeasureError):
        cascade_measure.fit_lowpass_delay(freq, response, 1e6, 1e5)
    broken = response.copy()
    broken[150] = np.nan
    with pytest.raises(MeasureError):
        cascade_measure.fit_lowpass_delay(freq, broken, 1e5, 1e6)
    with pytest.raises(MeasureError):
        cascade_measure.fit_lowpass_delay(freq[:-1], response, 1e5, 1e6)


def test_fit_rejects_a_response_that_is_no_low_pass():
    freq = ac_grid()
    rising = 1 + 1j * freq / 1e5
    with pytest.raises(MeasureError):
        cascade_measure.fit_lowpass_delay(freq, rising * rising, 1e4, 1e6)


# Edges

def test_edges_find_fall_then_rise():
    time = np.linspace(0, 100e-6, 10001)
    level = np.where((time > 10e-6) & (time < 60e-6), 0.0, 3.3)
    found = cascade_measure.edges(time, level, 1.65)
    assert [direction for _, direction in found] == [-1, 1]
    assert found[0][0] == pytest.approx(10e-6, abs=1e-8)
    assert found[1][0] == pytest.approx(60e-6, abs=1e-8)


def test_edges_of_a_flat_signal_are_none():
    time = np.linspace(0, 1e-6, 11)
    assert cascade_measure.edges(time, np.full_like(time, 3.3), 1.65) == []
    with pytest.raises(MeasureError):
        cascade_measure.edges(time, np.full(10, 3.3), 1.65)


# Settling to a final value

def test_settle_exponential_band_of_final_value():
    # 1 % of the 11 uA final value is 110 nA, so the 5 uA move settles at tau ln(5 / 0.11)
    tau = 2e-6
    time, current = settling_record(6e-6, 11e-6, 10e-6, tau)
    settle, final = cascade_measure.settle_to_final(time, current, 10e-6, time[-1])
    known = tau * math.log(5 / 0.11)
    print(f"settle {settle * 1e6:.4f} us (known {known * 1e6:.4f} us), final {final * 1e6:.5f} uA")
    assert final == pytest.approx(11e-6, rel=1e-6)
    assert settle == pytest.approx(known, rel=0.01)


@pytest.mark.parametrize("initial, final", [(0.0, 11e-6), (11e-6, 10.5e-6), (10.5e-6, 11e-6)])
def test_settle_both_directions(initial, final):
    tau = 1.5e-6
    time, current = settling_record(initial, final, 10e-6, tau)
    settle, measured = cascade_measure.settle_to_final(time, current, 10e-6, time[-1])
    known = tau * math.log(abs(final - initial) / (0.01 * final))
    print(f"{initial * 1e6:g} to {final * 1e6:g} uA: settle {settle * 1e6:.4f} us (known {known * 1e6:.4f} us)")
    assert measured == pytest.approx(final, rel=1e-6)
    assert settle == pytest.approx(known, rel=0.01)


def test_settle_ring_last_exit():
    tau, ring_hz = 2e-6, 300e3
    time, current = settling_record(10e-6, 11e-6, 10e-6, tau, ring_hz=ring_hz)
    settle, _ = cascade_measure.settle_to_final(time, current, 10e-6, time[-1])
    t = np.linspace(0, 30e-6, 3_000_001)
    outside = np.flatnonzero(np.exp(-t / tau) * np.abs(np.cos(2 * math.pi * ring_hz * t)) > 0.11)
    known = t[outside[-1]]
    print(f"ring settle {settle * 1e6:.4f} us (known {known * 1e6:.4f} us)")
    assert settle == pytest.approx(known, rel=0.01)


def test_settle_stays_inside_the_interval():
    # a second move after stop_time must not count against the first
    time, current = settling_record(10e-6, 11e-6, 10e-6, 1e-6, stop=100e-6)
    current = np.where(time > 60e-6, 0.0, current)
    settle, final = cascade_measure.settle_to_final(time, current, 10e-6, 59e-6)
    assert final == pytest.approx(11e-6, rel=1e-4)
    assert settle == pytest.approx(1e-6 * math.log(1 / 0.11), rel=0.01)


def test_settle_never_leaves_band():
    time = np.linspace(0, 50e-6, 5001)
    settle, final = cascade_measure.settle_to_final(time, np.full_like(time, 10e-6), 10e-6, 50e-6)
    assert settle == 0.0
    assert final == pytest.approx(10e-6)


def test_settle_rejects():
    time, current = settling_record(0.0, 11e-6, 10e-6, 10e-6, stop=30e-6)
    # still moving across the final window
    with pytest.raises(MeasureError):
        cascade_measure.settle_to_final(time, current, 10e-6, time[-1])
    time, current = settling_record(0.0, 11e-6, 10e-6, 1e-6)
    for event, stop in [(-1e-6, 50e-6), (10e-6, 70e-6), (30e-6, 20e-6)]:
        with pytest.raises(MeasureError):
            cascade_measure.settle_to_final(time, current, event, stop)
    with pytest.raises(MeasureError):
        cascade_measure.settle_to_final(time, np.zeros_like(time), 10e-6, 50e-6)
    with pytest.raises(MeasureError):
        cascade_measure.settle_to_final(time[:-1], current, 10e-6, 50e-6)
    broken = current.copy()
    broken[100] = np.inf
    with pytest.raises(MeasureError):
        cascade_measure.settle_to_final(time, broken, 10e-6, 50e-6)


# Sigma over samples

def test_sigma_uses_n_minus_one():
    assert cascade_measure.sample_sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    values = [210.0, -35.0, 120.0, 400.0, -150.0]
    assert cascade_measure.sample_sigma(values) == pytest.approx(float(np.std(values, ddof=1)))
    assert cascade_measure.sample_sigma(values[::-1]) == pytest.approx(float(np.std(values, ddof=1)))


@pytest.mark.parametrize("values", [[], [1.0], [1.0, math.nan], [[1.0, 2.0], [3.0, 4.0]]])
def test_sigma_rejects(values):
    with pytest.raises(MeasureError):
        cascade_measure.sample_sigma(values)
