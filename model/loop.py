import numpy as np
from scipy.optimize import brentq
from scipy.signal import lti, step as lti_step


def filter_impedance(p, s):
    """Impedance at vctrl: C2 beside R in series with C1."""
    series = p.c1 * p.c2 / (p.c1 + p.c2)
    return (1 + s * p.r * p.c1) / (s * (p.c1 + p.c2) * (1 + s * p.r * series))


def continuous_loop_gain(p, frequency_hz):
    """Averaged loop gain I_cp Z(s) k_f f_ref / s, with the pump charge spread over the cycle."""
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    return p.icp * filter_impedance(p, s) * p.k_f * p.f_ref / s


def open_loop_gain(p, frequency_hz):
    """Loop gain of the sampled loop at z = exp(j 2 pi f T).

    Each comparison puts a charge I_cp e on the filter at the reference edge. The feedback
    lag that a charge q leaves after time t is
        -k_f q (t / Ct + R (C1 / Ct)^2 (1 - exp(-t / tau)))
    with Ct = C1 + C2 and tau = R C1 C2 / Ct, and the loop gain is the z transform of that lag
    at the later reference edges. It equals the averaged gain I_cp Z(s) k_f f_ref / s to a
    few percent below f_ref / 10."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    z = np.exp(2j * np.pi * frequency_hz * p.period)
    total = p.c1 + p.c2
    tau = p.r * p.c1 * p.c2 / total
    a = np.exp(-p.period / tau)
    ramp = p.period * z / (total * (z - 1) ** 2)
    relaxation = p.r * (p.c1 / total) ** 2 * z * (1 - a) / ((z - 1) * (z - a))
    return p.icp * p.k_f * (ramp + relaxation)


def closed_loop(p, frequency_hz):
    """Reference-to-output response L / (1 + L)."""
    gain = open_loop_gain(p, frequency_hz)
    return gain / (1 + gain)


def _grid(p):
    return np.geomspace(1e3, p.f_ref / 2.5, 4000)


def _first_crossing(function, grid):
    values = function(grid)
    below = np.nonzero(values < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("no crossing on the frequency grid")
    index = below[0]
    return float(brentq(function, grid[index - 1], grid[index], xtol=1e-3, rtol=1e-12))


def crossover_hz(p):
    """Frequency where the loop gain falls through unity."""
    return _first_crossing(lambda f: np.abs(open_loop_gain(p, f)) - 1, _grid(p))


def closed_loop_bandwidth_hz(p):
    """-3 dB point of the closed-loop reference-to-output response, above any peaking."""
    return _first_crossing(lambda f: np.abs(closed_loop(p, f)) - 1 / np.sqrt(2), _grid(p))


def phase_margin_deg(p):
    phase = np.degrees(np.angle(open_loop_gain(p, crossover_hz(p))))
    if phase > 0:
        phase -= 360
    return float(180 + phase)


def peaking_db(p):
    return float(20 * np.log10(np.max(np.abs(closed_loop(p, _grid(p))))))


def linear_step_response(p, lag_s, cycles):
    """Error at each reference edge of the averaged linear loop after a reference step.

    This is the inverse transform of lag_s / (1 + L(s)) with the averaged loop gain, and the
    static offset added as the locked error."""
    series = p.c1 * p.c2 / (p.c1 + p.c2)
    gain = p.icp * p.k_f * p.f_ref / (p.c1 + p.c2)
    numerator = [gain * p.r * p.c1, gain]
    denominator = [p.r * series, 1.0, 0.0, 0.0]
    error = lti(denominator, np.polyadd(denominator, numerator))
    time = np.arange(cycles) * p.period
    _, response = lti_step(error, T=time)
    return p.pump_offset + (lag_s - p.pump_offset) * response
