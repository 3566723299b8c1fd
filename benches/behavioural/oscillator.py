import math

import numpy as np

from benches.measure import MeasurementError


def check_table(table):
    """Control voltages and I-clock frequencies of a tuning table, checked."""
    points = [(float(v), float(f)) for v, f in table]
    if len(points) < 2:
        raise ValueError("a tuning table needs two or more points")
    for v, f in points:
        if not (math.isfinite(v) and math.isfinite(f)) or f <= 0:
            raise ValueError(f"bad tuning point ({v}, {f})")
    controls = [v for v, _ in points]
    if any(b <= a for a, b in zip(controls, controls[1:])):
        raise ValueError("control voltages must rise through the table")
    return points


def frequency(table, vctrl):
    """I-clock frequency at vctrl, linear between points and along the end segments beyond."""
    points = check_table(table)
    controls = [v for v, _ in points]
    index = min(max(np.searchsorted(controls, vctrl, side="right") - 1, 0), len(points) - 2)
    (v0, f0), (v1, f1) = points[index], points[index + 1]
    return f0 + (vctrl - v0) * (f1 - f0) / (v1 - v0)


def oscillator_lines(table, vctrl="vctrl", clock="iclk", name="oscillator", phase_deg=0.0):
    """SPICE lines of the behavioural oscillator: analog vctrl in, digital I clock out.

    The I clock rises at phase (k + 1/2) cycles of the integral of f(vctrl) from
    phase_deg at time zero, and falls at whole cycles."""
    points = check_table(table)
    controls = " ".join(f"{v:.9g}" for v, _ in points)
    frequencies = " ".join(f"{f:.12g}" for _, f in points)
    # d_osc was measured to ignore its rise and fall delays, so its edges fall on the integrated phase
    return (
        f".model {name}_model d_osc cntl_array=[{controls}] freq_array=[{frequencies}]"
        f" duty_cycle=0.5 init_phase={phase_deg:.9g} rise_delay=1e-12 fall_delay=1e-12\n"
        f"a{name} {vctrl} {clock} {name}_model\n"
    )


def edge_error(edges, period, start):
    """Largest distance of edges from start + k period, k = 0, 1, 2 ..."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise MeasurementError("two or more edges needed")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("edges must be finite and rising in time")
    if not period > 0:
        raise MeasurementError("period must be positive")
    ideal = start + period * np.arange(edges.size)
    return float(np.max(np.abs(edges - ideal)))
