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


def advance_forced(r, c1, tap, vint, duration):
    """vctrl held at a tap: the integrating node relaxes toward it through R."""
    vint_end = tap + (vint - tap) * math.exp(-duration / (r * c1))
    return tap, vint_end, tap * duration
