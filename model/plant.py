import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from model.filter import advance, advance_forced, forced_path, path

BANDS = 32
ICP_CODES = 8
FINE_BITS = 6
SHAPE_TERMS = 8
# Four Gauss-Legendre nodes on spans of at most 2 ns hold the I phase within 2e-12 cycles of an
# ODE solution of the filter and oscillator over 3 to 300 ns.
LEGENDRE = np.polynomial.legendre.leggauss(4)
NODES = [float(x + 1) / 2 for x in LEGENDRE[0]]
WEIGHTS = [float(w) / 2 for w in LEGENDRE[1]]
LONGEST_SPAN = 2e-9
RISE_CHECKS = 64


@dataclass(kw_only=True)
class PlantParameters:
    """The analog loop at one corner as the logic sees it, in SI units.

    Band b runs at f_I = band_frequency[b] (1 + sum(band_shape[b][j - 1] x^j)) with x = vctrl -
    v_mid, a polynomial fitted to the oscillator's runs between shape_low and shape_high and
    carried on beyond them as a line with its end slope. early reads 1 when the feedback edge
    lags the reference by more than early_offset plus the trim's delay, and is ready early_delay
    after the feedback edge. A forced tap drives the integrating node through force_resistance,
    and vctrl follows through R. The DTC's last output leaves dtc_last_delay after div, or
    dtc_output_to_last after its own output where that is later."""

    f_ref: float = 250e6
    vdd: float
    v_low: float
    v_mid: float
    v_high: float
    band_frequency: list
    band_shape: list
    shape_low: float
    shape_high: float
    icp: list
    r: float
    c1: float
    c2: float
    dtc_lsb: float
    dtc_coarse_step: float
    dtc_code0_delay: float
    dtc_last_delay: float
    dtc_output_to_last: float
    early_delay: float
    force_resistance: float
    mmd_delay: float
    pump_offset: float = 0.0
    early_offset: float = 0.0
    early_trim_step: float = 1e-12
    window: float = 50e-12
    dtc_inl: list = field(default_factory=list)

    def __post_init__(self):
        self.band_frequency = [float(f) for f in self.band_frequency]
        self.band_shape = [[float(s) for s in shape] for shape in self.band_shape]
        self.icp = [float(i) for i in self.icp]
        self.dtc_inl = [float(x) for x in self.dtc_inl]
        if len(self.band_frequency) != BANDS or len(self.band_shape) != BANDS:
            raise ValueError(f"need {BANDS} band frequencies and shapes")
        if not all(1 <= len(shape) <= SHAPE_TERMS and all(np.isfinite(shape)) for shape in self.band_shape):
            raise ValueError(f"a band shape needs 1 to {SHAPE_TERMS} finite coefficients")
        if len(self.icp) != ICP_CODES:
            raise ValueError(f"need {ICP_CODES} pump currents")
        if self.dtc_inl and len(self.dtc_inl) != 1 << (FINE_BITS + 4):
            raise ValueError("dtc_inl needs one value a code")
        checked = self.band_frequency + self.icp + [
            self.f_ref, self.vdd, self.r, self.c1, self.c2, self.force_resistance, self.early_delay,
        ]
        if not all(np.isfinite(x) and x > 0 for x in checked):
            raise ValueError("frequencies, currents, passives and the early delay must be positive and finite")
        if not 0 < self.v_low < self.v_mid < self.v_high < self.vdd:
            raise ValueError("the taps must lie in order inside the supply")
        if not 0 <= self.shape_low < self.v_mid < self.shape_high <= self.vdd:
            raise ValueError("the shapes' span must hold the mid tap inside the supply")
        span = np.linspace(self.shape_low, self.shape_high, RISE_CHECKS)
        for band in range(BANDS):
            curve = TuningCurve(self, band)
            if not all(curve.frequency(v) > 0 and curve.slope(v) > 0 for v in span):
                raise ValueError(f"band {band} does not rise with vctrl over its span")

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1))

    @classmethod
    def load(cls, path):
        return cls(**json.loads(Path(path).read_text()))


def horner(terms, x):
    """sum(terms[j] x^j)."""
    total = 0.0
    for term in reversed(terms):
        total = total * x + term
    return total


class TuningCurve:
    """One band's I frequency against vctrl."""

    def __init__(self, parameters, band):
        p = parameters
        self.v_mid = p.v_mid
        self.low = p.shape_low
        self.high = p.shape_high
        self.terms = [p.band_frequency[band]] + [p.band_frequency[band] * s for s in p.band_shape[band]]
        self.slopes = [j * c for j, c in enumerate(self.terms)][1:]
        self.ends = {end: (self._polynomial(end), self._derivative(end)) for end in (self.low, self.high)}

    def _polynomial(self, v):
        return horner(self.terms, v - self.v_mid)

    def _derivative(self, v):
        return horner(self.slopes, v - self.v_mid)

    def frequency(self, v):
        if self.low <= v <= self.high:
            return self._polynomial(v)
        end = self.low if v < self.low else self.high
        value, slope = self.ends[end]
        return value + slope * (v - end)

    def slope(self, v):
        if self.low <= v <= self.high:
            return self._derivative(v)
        return self.ends[self.low if v < self.low else self.high][1]

    def k_f(self, v):
        """The local fractional gain d ln f / d vctrl (1/V)."""
        return self.slope(v) / self.frequency(v)

    def vctrl(self, target_hz, low=0.0, high=None):
        """The vctrl at which the band runs at target_hz, or None where it never does."""
        high = self.high + 1.0 if high is None else high
        if not self.frequency(low) <= target_hz <= self.frequency(high):
            return None
        for _ in range(100):
            middle = (low + high) / 2
            if self.frequency(middle) < target_hz:
                low = middle
            else:
                high = middle
        return (low + high) / 2


class Plant:
    """Oscillator, dividers, DTC, PFD, pump and filter, stepped from one event to the next.

    The state is the time of the last committed event, vctrl, the integrating node, and the
    I phase in cycles. The target phase of each div edge is the last one plus the modulus, so
    the count carries no rounding from edge to edge."""

    def __init__(self, parameters):
        self.p = parameters
        self.curves = [TuningCurve(parameters, band) for band in range(BANDS)]
        self.band = 0
        self.icp_code = 0
        self.force = 0
        self.early_trim = 0
        self.reset()

    def reset(self, time=0.0):
        self.time = time
        self.v = self.p.v_mid
        self.vint = self.p.v_mid
        self.phase = 0.0
        self.target = 0.0

    @property
    def vctrl(self):
        return self.v

    def frequency(self, v):
        return self.curves[self.band].frequency(v)

    def tap(self):
        return {1: self.p.v_low, 2: self.p.v_mid, 3: self.p.v_high}[self.force]

    def _path(self, current):
        """vctrl from the last committed event on, as (level, slope, [(amplitude, rate)])."""
        p = self.p
        if self.force:
            return forced_path(p.r, p.c1, p.c2, p.force_resistance, self.tap(), self.v, self.vint)
        return path(p.r, p.c1, p.c2, self.v, self.vint, current)

    def _cycles(self, trajectory, duration):
        """I cycles over duration along a vctrl path, by Gauss-Legendre over spans of at most
        LONGEST_SPAN."""
        level, slope, modes = trajectory
        frequency = self.curves[self.band].frequency
        spans = max(1, math.ceil(duration / LONGEST_SPAN))
        width = duration / spans
        cycles = 0.0
        for k in range(spans):
            for node, weight in zip(NODES, WEIGHTS):
                t = (k + node) * width
                cycles += weight * frequency(level + slope * t + sum(a * math.exp(rate * t) for a, rate in modes))
        return cycles * width

    def _evolve(self, current, duration):
        """vctrl, the integrating node and the I phase after duration."""
        p = self.p
        if self.force:
            v, vint, _ = advance_forced(p.r, p.c1, p.c2, p.force_resistance, self.tap(), self.v, self.vint, duration)
        else:
            v, vint, _ = advance(p.r, p.c1, p.c2, self.v, self.vint, current, duration)
        return v, vint, self.phase + self._cycles(self._path(current), duration)

    def _commit(self, current, duration):
        self.v, self.vint, self.phase = self._evolve(current, duration)
        self.v = min(max(self.v, 0.0), self.p.vdd)
        self.vint = min(max(self.vint, 0.0), self.p.vdd)
        self.time += duration

    def next_div_edge(self, modulus):
        """Time of the div edge that ends the next modulus I cycles."""
        if not 1 <= modulus <= 31:
            raise ValueError(f"modulus {modulus} out of range")
        self.target += modulus
        trajectory = self._path(0.0)
        level, slope, modes = trajectory
        duration = (self.target - self.phase) / self.frequency(self.v)
        for _ in range(40):
            v = level + slope * duration + sum(a * math.exp(rate * duration) for a, rate in modes)
            step = (self.target - self.phase - self._cycles(trajectory, duration)) / self.frequency(v)
            duration += step
            if abs(step) < 1e-19:
                break
        else:
            raise RuntimeError("the I phase did not converge on the div edge")
        return self.time + duration + self.p.mmd_delay

    def dtc_delay(self, code):
        p = self.p
        if not 0 <= code < 1 << (FINE_BITS + 4):
            raise ValueError(f"dtc code {code} out of range")
        coarse, fine = code >> FINE_BITS, code & ((1 << FINE_BITS) - 1)
        inl = p.dtc_inl[code] if p.dtc_inl else 0.0
        return p.dtc_code0_delay + coarse * p.dtc_coarse_step + fine * p.dtc_lsb + inl

    def feedback_edge(self, t_div, code):
        return t_div + self.dtc_delay(code)

    def last_edge(self, t_div, code):
        """The DTC's last output, which clocks the logic that sets the next code: after the
        final coarse tap, or after the output of a code that leaves later."""
        p = self.p
        return t_div + max(p.dtc_last_delay, self.dtc_delay(code) + p.dtc_output_to_last)

    def early_ready(self, t_fb):
        return t_fb + self.p.early_delay

    def compare(self, t_ref, t_fb):
        """One phase comparison: the flags, and the pump's net charge on the filter.

        The net pulse runs from the earlier edge for |error - pump_offset|. A pulse that would
        start before the last committed event starts at it instead."""
        p = self.p
        error = t_fb - t_ref
        early = int(error > p.early_offset + self.early_trim * p.early_trim_step)
        in_window = int(abs(error) < p.window)
        start = max(min(t_ref, t_fb), self.time)
        if self.force:
            self._commit(0.0, start - self.time)
            return early, in_window
        width = abs(error - p.pump_offset)
        current = p.icp[self.icp_code] * (1.0 if error > p.pump_offset else -1.0)
        self._commit(0.0, start - self.time)
        self._commit(current, width)
        return early, in_window
