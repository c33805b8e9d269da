# Block response fits for the model

import math

import numpy as np
from scipy import optimize

from measure import MeasureError


def _band(freq, response, fmin, fmax, least=4):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != response.shape:
        raise MeasureError("frequencies and response must be 1-D and of equal length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise MeasureError("response holds a non-finite value")
    inside = (freq >= fmin) & (freq <= fmax)
    if np.count_nonzero(inside) < least:
        raise MeasureError(f"fewer than {least} points between {fmin:.3g} Hz and {fmax:.3g} Hz")
    return 2j * math.pi * freq[inside], response[inside]


def admittance(freq, response, fmin=1e3, fmax=10e6):
    """Fit y = g + sC and return (g, c).

    Both parts are weighted by |y|, so the conductance sets the low end of
    the band and the capacitance the high end.
    """
    s, y = _band(freq, response, fmin, fmax)
    weight = 1.0 / np.abs(y)
    matrix = np.column_stack([np.ones_like(s), s]) * weight[:, None]
    stacked = np.concatenate([matrix.real, matrix.imag])
    target = np.concatenate([(y * weight).real, (y * weight).imag])
    (g, c), *_ = np.linalg.lstsq(stacked, target, rcond=None)
    return float(g), float(c)


def one_pole(freq, response, fmin=1e3, fmax=10e6):
    """Fit h = k / (1 + s tau) and return (k, tau).

    The fit is linear in 1/h = (1 + s tau) / k, weighted to relative error.
    """
    s, h = _band(freq, response, fmin, fmax)
    if np.any(h == 0):
        raise MeasureError("response is zero at some frequency")
    inverse = 1.0 / h
    weight = 1.0 / np.abs(inverse)
    matrix = np.column_stack([np.ones_like(s), s]) * weight[:, None]
    stacked = np.concatenate([matrix.real, matrix.imag])
    target = np.concatenate([(inverse * weight).real, (inverse * weight).imag])
    (a, b), *_ = np.linalg.lstsq(stacked, target, rcond=None)
    if not a > 0:
        raise MeasureError(f"one-pole fit gives a gain of 1/{a:.3g}, which is not positive")
    return float(1.0 / a), float(b / a)


def low_frequency_ratio(freq, response, count=5):
    """Mean real part of the first points of a response."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(freq) < count or freq.shape != response.shape:
        raise MeasureError(f"a ratio needs at least {count} points of equal length")
    value = float(np.mean(response[:count].real))
    if not math.isfinite(value):
        raise MeasureError("low-frequency ratio is not finite")
    return value


def remove_feedback(bench, gain):
    """Open-loop response g from a bench response h = g / (1 + k g)."""
    bench = np.asarray(bench, dtype=complex)
    return bench / (1.0 - gain * bench)


def core_inverse(s, tau_a, e, t1, t2, tau_b):
    """Inverse core response, from the current drawn at in to the current drawn at out."""
    return (1 + s * tau_a) * (1 + s * t1) * (e + s * (t2 + tau_b) + s * s * t2 * tau_b)


def core(freq, response, tau_a, fmin=100.0, fmax=2e6):
    """Fit the open-loop core response and return (e, t1, t2, tau_b, worst_error).

    The response is g = 1 / ((1 + s tau_a)(1 + s t1)(e + s (t2 + tau_b) + s^2 t2 tau_b)):
    node A lags, X1 integrates with loss, and X2 integrates with the residual
    loss e, its copy lagging at B inside the cancelling loop. tau_a comes from
    the core's input admittance. worst_error is the largest relative error of
    the fitted response over the band.
    """
    s, g = _band(freq, response, fmin, fmax, least=8)
    if np.any(g == 0):
        raise MeasureError("core response is zero at some frequency")
    if not tau_a >= 0:
        raise MeasureError(f"node A time constant must not be negative, got {tau_a}")
    inverse = 1.0 / g / (1 + s * tau_a)
    weight = 1.0 / np.abs(inverse)

    # start from the cubic in s that the second and third factors make, in units of 1 us
    x = s * 1e-6
    matrix = np.column_stack([x**0, x, x**2, x**3]) * weight[:, None]
    stacked = np.concatenate([matrix.real, matrix.imag])
    target = np.concatenate([(inverse * weight).real, (inverse * weight).imag])
    (p0, p1, p2, p3), *_ = np.linalg.lstsq(stacked, target, rcond=None)
    p1, p2, p3 = p1 * 1e-6, p2 * 1e-12, p3 * 1e-18
    if not (p1 > 0 and p2 > 0 and p3 > 0):
        raise MeasureError(f"core response is not that of two integrators (cubic {p0:.3g}, {p1:.3g}, {p2:.3g}, {p3:.3g})")
    t1_start = p2 / p1
    tau_b_start = p3 / (t1_start * p1)
    start = np.log([t1_start, max(p1 - tau_b_start, 0.5 * p1), max(tau_b_start, 1e-3 * p1)])

    def residual(values):
        t1, t2, tau_b = np.exp(values[1:])
        error = core_inverse(s, tau_a, values[0], t1, t2, tau_b) * g - 1
        return np.concatenate([error.real, error.imag])

    result = optimize.least_squares(residual, np.concatenate([[p0], start]), x_scale="jac",
                                    xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=2000)
    if not result.success:
        raise MeasureError(f"core fit did not converge: {result.message}")
    e = float(result.x[0])
    t1, t2, tau_b = (float(value) for value in np.exp(result.x[1:]))
    if tau_b > t2:
        t2, tau_b = tau_b, t2
    fitted = 1.0 / core_inverse(s, tau_a, e, t1, t2, tau_b)
    worst = float(np.max(np.abs(fitted / g - 1)))
    return e, t1, t2, tau_b, worst


def loop_poles(tau_a, t1, e, t2, tau_b, tau_c, loop_gain):
    """Return (f_hz, q) of the dominant complex pole pair of the closed loop.

    The loop is the core response times the feedback copy, lagged at C, with
    loop_gain = k_f rho_a rho_c.
    """
    factors = [
        np.array([tau_a, 1.0]),
        np.array([t1, 1.0]),
        np.array([t2 * tau_b, t2 + tau_b, e]),
        np.array([tau_c, 1.0]),
    ]
    polynomial = np.array([1.0])
    for factor in factors:
        polynomial = np.polymul(polynomial, factor)
    polynomial[-1] += loop_gain
    if not np.all(np.isfinite(polynomial)):
        raise MeasureError("loop polynomial is not finite")
    roots = np.roots(polynomial)
    pairs = roots[roots.imag > 0]
    if len(pairs) == 0:
        raise MeasureError("the loop has no complex pole pair")
    if np.any(roots.real >= 0):
        raise MeasureError(f"the loop has a pole in the right half-plane ({roots[roots.real >= 0][0]:.3g})")
    dominant = pairs[np.argmin(np.abs(pairs))]
    return float(abs(dominant) / (2 * math.pi)), float(abs(dominant) / (-2 * dominant.real))


def capacitance(freq, current, fmin=1e3, fmax=10e6):
    """Capacitance from the current into a capacitor driven by 1 V of AC."""
    g, c = admittance(freq, current, fmin, fmax)
    if not c > 0:
        raise MeasureError(f"capacitance is not positive ({c:.3g} F)")
    return c



def node_admittance(freq, response, fmin=1e3, fmax=10e6):
    """Fit y = g + sC + g_r s tau_r / (1 + s tau_r) + g_s / (1 + s tau_s) to a node's admittance.

    Returns (g, c, g_r, tau_r, g_s, tau_s, worst_error). The rising term is a series RC branch, as
    when a bias source's drain on the node couples into its own bias line, and the falling term a
    conductance that acts only below 1 / (2 pi tau_s), as a copy whose gate follows the node
    through a low-pass. worst_error is the largest relative error of the fit over the band.
    """
    s, y = _band(freq, response, fmin, fmax, least=12)
    if np.any(y == 0):
        raise MeasureError("admittance is zero at some frequency")
    f = np.abs(s) / (2 * math.pi)
    real = y.real
    _, c_start = admittance(freq, response, max(fmin, 1e-2 * fmax), fmax)
    g_start = float(np.min(real))
    if not (g_start > 0 and c_start > 0):
        raise MeasureError(f"admittance is not that of a loaded node (g {g_start:.3g} S, c {c_start:.3g} F)")

    # start each term where the real part is halfway between its plateau and the least conductance
    def start_of(excess, rising):
        top = float(excess[-1] if rising else excess[0])
        if not top > 1e-4 * g_start:
            return 1e-4 * g_start, 1 / (2 * math.pi * math.sqrt(fmin * fmax))
        half = np.flatnonzero(excess >= top / 2)
        corner = f[half[0]] if rising else f[half[-1]]
        return top, 1 / (2 * math.pi * corner)

    lowest = int(np.argmin(real))
    g_r, tau_r = start_of(np.where(np.arange(len(real)) >= lowest, real - g_start, 0.0), True)
    g_s, tau_s = start_of(np.where(np.arange(len(real)) <= lowest, real - g_start, 0.0), False)
    start = np.log([g_start, c_start, g_r, tau_r, g_s, tau_s])
    floor = math.log(1e-6 * g_start)
    lower = [start[0] - 3, start[1] - 3, floor, math.log(1e-10), floor, math.log(1e-7)]
    upper = [start[0] + 3, start[1] + 3, start[0] + 3, math.log(1e-2), start[0] + 3, math.log(1.0)]

    def fitted(values):
        g, c, g_r, tau_r, g_s, tau_s = np.exp(values)
        return g + s * c + g_r * s * tau_r / (1 + s * tau_r) + g_s / (1 + s * tau_s)

    def residual(values):
        error = fitted(values) / y - 1
        return np.concatenate([error.real, error.imag])

    result = optimize.least_squares(residual, np.clip(start, lower, upper), bounds=(lower, upper), x_scale="jac",
                                    xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=4000)
    if not result.success:
        raise MeasureError(f"node admittance fit did not converge: {result.message}")
    g, c, g_r, tau_r, g_s, tau_s = (float(value) for value in np.exp(result.x))
    worst = float(np.max(np.abs(fitted(result.x) / y - 1)))
    return g, c, g_r, tau_r, g_s, tau_s, worst
