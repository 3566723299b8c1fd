import numpy as np
from scipy.optimize import brentq
from scipy.signal import lfilter, lti, step as lti_step

from model.filter import advance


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


def sampled_step_response(p, lag_s, cycles):
    """Error at each reference edge of the linear sampled loop: the inverse z transform of
    lag_s / (1 + L(z)), with L(z) over the common denominator (z - 1)^2 (z - a)."""
    total = p.c1 + p.c2
    tau = p.r * p.c1 * p.c2 / total
    a = np.exp(-p.period / tau)
    resistive = p.r * (p.c1 / total) ** 2
    denominator = np.polymul(np.polymul([1.0, -1.0], [1.0, -1.0]), [1.0, -a])
    numerator = p.icp * p.k_f * np.polymul(
        [1.0, 0.0], np.polyadd(np.array([1.0, -a]) * p.period / total, np.array([1.0, -1.0]) * resistive * (1 - a))
    )
    steps = np.full(cycles, lag_s - p.pump_offset)
    return p.pump_offset + lfilter(denominator, np.polyadd(denominator, numerator), steps)


class EventLoop:
    """The loop one reference cycle at a time, exact between edges.

    The state is the feedback lag x (s) and the filter's deviations from the locked state.
    x changes at -k_f (vctrl - vctrl_locked). The divider and DTC pass the oscillator's
    crossing on after the path delay D, so the feedback edge of reference edge t_k falls
    where t - t_k = x(t - D). Each comparison drives a net pump pulse of width
    |e - pump_offset| from the earlier of the two edges."""

    def __init__(self, p, lag_s):
        self.p = p
        self.delay = p.mmd_delay + p.dtc_code0_delay
        self.time = -p.period
        self.lag = lag_s
        self.v = 0.0
        self.vint = 0.0

    def _evolve(self, current, duration, v=None, vint=None, lag=None):
        v = self.v if v is None else v
        vint = self.vint if vint is None else vint
        lag = self.lag if lag is None else lag
        v, vint, integral = advance(self.p.r, self.p.c1, self.p.c2, v, vint, current, duration)
        return lag - self.p.k_f * integral, v, vint

    def _lag_at(self, start, error, t):
        """Lag at time t with the pulse of this error starting at start."""
        p = self.p
        if t <= start:
            return self._evolve(0.0, t - self.time)[0]
        width = abs(error - p.pump_offset)
        current = p.icp if error > p.pump_offset else -p.icp
        lag, v, vint = self._evolve(0.0, start - self.time)
        inside = min(t - start, width)
        lag, v, vint = self._evolve(current, inside, v, vint, lag)
        if t - start > width:
            lag = self._evolve(0.0, t - start - width, v, vint, lag)[0]
        return lag

    def compare(self, reference_time, extra_delay=0.0):
        """Error of the feedback edge at this reference edge, with extra_delay added to the
        path after the oscillator (the DTC's departure from its ideal delay)."""
        delay = self.delay + extra_delay
        error = extra_delay + self._evolve(0.0, reference_time - delay - self.time)[0]
        start = reference_time if error >= 0 else None
        for _ in range(60):
            pulse_start = reference_time + min(error, 0.0) if start is None else start
            updated = extra_delay + self._lag_at(pulse_start, error, reference_time + error - delay)
            if abs(updated - error) < 1e-19:
                break
            error = updated
        self._pulse(reference_time + min(error, 0.0), error)
        return error

    def _pulse(self, start, error):
        p = self.p
        width = abs(error - p.pump_offset)
        current = p.icp if error > p.pump_offset else -p.icp
        self.lag, self.v, self.vint = self._evolve(0.0, start - self.time)
        self.time = start
        self.lag, self.v, self.vint = self._evolve(current, width)
        self.time = start + width


def step_response(p, lag_s, cycles):
    """Feedback-minus-reference error (s) at each of cycles reference edges after a step.

    The filter starts in its locked state and only the reference moves, so the first
    comparison sees lag_s. An up pulse that starts more than the path delay before the
    feedback edge speeds the oscillator before that edge, so the starting lag is raised by
    that drift."""
    probe = EventLoop(p, 0.0)
    drift = probe._lag_at(0.0, lag_s, lag_s - probe.delay) if lag_s > 0 else 0.0
    loop = EventLoop(p, lag_s - drift)
    return np.array([loop.compare(k * p.period) for k in range(cycles)])
