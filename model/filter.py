import math


def advance(r, c1, c2, v, vint, current, duration):
    """Exact solution of the loop filter over duration with a constant pump current.

    The filter's charge moves the common level (C2 v + C1 vint) / Ct at current / Ct, and the
    difference v - vint relaxes with tau = R C1 C2 / Ct toward current tau / C2. Returns vctrl
    and the integrating node at the end, and the integral of vctrl over the interval."""
    total = c1 + c2
    tau = r * c1 * c2 / total
    common = (c2 * v + c1 * vint) / total
    difference = v - vint
    settled = current * tau / c2
    decay = math.exp(-duration / tau)
    common_end = common + current * duration / total
    difference_end = settled + (difference - settled) * decay
    v_end = common_end + c1 / total * difference_end
    integral = (
        common * duration
        + current * duration**2 / (2 * total)
        + c1 / total * (settled * duration + (difference - settled) * tau * (1 - decay))
    )
    return v_end, v_end - difference_end, integral


def advance_forced(r, c1, c2, source, tap, v, vint, duration):
    """Exact solution of the loop filter with the integrating node driven from a tap through a
    source resistance, the pump off. vctrl follows through R.

    With x = (vctrl, integrating node) - tap, x' = A x for A = [[a, b], [c, d]] with
    a = -1 / (R C2), b = 1 / (R C2), c = 1 / (R C1) and d = -(1 / R + 1 / source) / C1. For
    s = trace / 2 and q = sqrt(s^2 - det), exp(A t) = exp(s t) (cosh(q t) I + sinh(q t) / q
    (A - s I)), and the integral of x is A^-1 (exp(A t) - I) x0. Returns vctrl and the
    integrating node at the end, and the integral of vctrl over the interval."""
    a = -1 / (r * c2)
    b = 1 / (r * c2)
    c = 1 / (r * c1)
    d = -(1 / r + 1 / source) / c1
    s = (a + d) / 2
    determinant = a * d - b * c
    q = math.sqrt(s * s - determinant)
    x0, y0 = v - tap, vint - tap
    # the two modes apart, since cosh(q t) alone overflows over a long span
    slow = math.exp((s + q) * duration)
    fast = math.exp((s - q) * duration)
    cosh = (slow + fast) / 2
    sinh = (slow - fast) / (2 * q)
    x1 = cosh * x0 + sinh * ((a - s) * x0 + b * y0)
    y1 = cosh * y0 + sinh * (c * x0 + (d - s) * y0)
    integral = (d * (x1 - x0) - b * (y1 - y0)) / determinant
    return tap + x1, tap + y1, tap * duration + integral


def path(r, c1, c2, v, vint, current):
    """vctrl over time under a constant pump current, as (level, slope, [(amplitude, rate)]) with
    v(t) = level + slope t + sum(amplitude exp(rate t)), the same solution as advance."""
    total = c1 + c2
    tau = r * c1 * c2 / total
    common = (c2 * v + c1 * vint) / total
    settled = current * tau / c2
    share = c1 / total
    return common + share * settled, current / total, [(share * (v - vint - settled), -1 / tau)]


def forced_path(r, c1, c2, source, tap, v, vint):
    """vctrl over time with the integrating node driven from a tap through a source resistance,
    in the form of path: the slow and fast modes of advance_forced about the tap."""
    a = -1 / (r * c2)
    b = 1 / (r * c2)
    c = 1 / (r * c1)
    d = -(1 / r + 1 / source) / c1
    s = (a + d) / 2
    q = math.sqrt(s * s - (a * d - b * c))
    x0, y0 = v - tap, vint - tap
    mixed = ((a - s) * x0 + b * y0) / q
    return tap, 0.0, [((x0 + mixed) / 2, s + q), ((x0 - mixed) / 2, s - q)]
