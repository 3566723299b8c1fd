import itertools
import math

COUNT_LENGTH = 1536
SHAPE_BITS = 10
FRACTION_BITS = 16
QUOTIENT_BITS = 32
SHAPE = 41
TILT = -12
ICP_C0 = 3
ICP_K0 = 3213
# 2^14 x 1.155^(index - 6.5), the trim's thresholds
POWERS = [6422, 7417, 8566, 9894, 11428, 13199, 15245, 17608, 20337, 23490, 27130, 31336, 36193, 41803]
# the logic takes the taps as 100 mV apart
TAP_SPAN = 0.1


class TrimError(ValueError):
    pass


def terms(low, high, n_int, frac, shape=SHAPE, tilt=TILT):
    """The numerator and denominator of k_f 2^26 / 10, as the logic forms them.

    The counts run over COUNT_LENGTH reference cycles on the low and high taps, taken as 100 mV
    apart. The lock point u, in tap spacings from mid, is the straight line's through the two
    counts, and the slope there is the secant scaled by the design curve's ratio of slope to
    secant, whose cubic term is -rho and quadratic term tau times its linear one, rho = shape /
    2^SHAPE_BITS and tau = tilt / 2^SHAPE_BITS:

        slope = (B^2 - 3 rho A^2 + 2 tau A B) / ((1 - rho) B)   counts per 100 mV

    with B = high - low and A = u B = 2 c_t - low - high, where c_t = L N / n_int is the
    channel's own count. k_f = 10 slope / c_t per volt. Both sides are scaled by (n_int
    2^16)^2 2^SHAPE_BITS to stay in integers."""
    for name, value, bits in (("low", low, 12), ("high", high, 12), ("n_int", n_int, 4),
                              ("frac", frac, FRACTION_BITS), ("shape", shape, 8)):
        if not (isinstance(value, int) and 0 <= value < 1 << bits):
            raise TrimError(f"{name} {value!r} is not a {bits}-bit count")
    if not (isinstance(tilt, int) and -128 <= tilt < 128):
        raise TrimError(f"tilt {tilt!r} is not a signed 8-bit value")
    if n_int == 0:
        raise TrimError("n_int is zero")
    channel = (n_int << FRACTION_BITS) + frac
    scale = n_int << FRACTION_BITS
    span = high - low
    if span <= 0:
        return 0, 1
    offset = 2 * COUNT_LENGTH * channel - scale * (low + high)
    unit = 1 << SHAPE_BITS
    numerator = ((span * span * scale * scale) << SHAPE_BITS) - 3 * shape * offset * offset \
        + 2 * tilt * offset * span * scale
    denominator = (unit - shape) * span * scale * COUNT_LENGTH * channel
    return max(numerator, 0), denominator


def quotient(low, high, n_int, frac, shape=SHAPE, tilt=TILT):
    """floor(k_f 2^26) with the taps taken 100 mV apart, held at 2^32 - 1."""
    numerator, denominator = terms(low, high, n_int, frac, shape, tilt)
    return min((10 * numerator << 26) // denominator, (1 << QUOTIENT_BITS) - 1)


def code(value, c0=ICP_C0, k0=ICP_K0):
    """The largest code whose threshold k0 1.155^(c0 + 0.5 - code) the quotient does not pass."""
    found = 0
    for step in range(1, 8):
        if value <= k0 * POWERS[c0 + 7 - step]:
            found = step
    return found


def k_f(low, high, n_int, frac, span, shape=SHAPE, tilt=TILT):
    """k_f (1/V) that the counts read, over the taps' true span."""
    numerator, denominator = terms(low, high, n_int, frac, shape, tilt)
    return 10 * numerator / denominator * TAP_SPAN / span


def lock_point(low, high, n_int, frac):
    """The lock point in tap spacings from mid, from the straight line through the two counts."""
    channel = ((n_int << FRACTION_BITS) + frac) / (1 << FRACTION_BITS)
    return (2 * COUNT_LENGTH * channel / n_int - low - high) / (high - low)


def slope_ratio(u, shape=SHAPE, tilt=TILT):
    """The design curve's slope at u over its secant between the taps."""
    rho, tau = shape / (1 << SHAPE_BITS), tilt / (1 << SHAPE_BITS)
    return (1 - 3 * rho * u * u + 2 * tau * u) / (1 - rho)


def worst_phase(counts, n_int, frac, span, local, shape=SHAPE, tilt=TILT):
    """The k_f read at the window phase that puts it furthest from local, over every choice of
    floor or ceiling for each true count (low, high). Returns the relative error, the counts
    read, and the code they give."""
    if len(counts) != 2 or not all(math.isfinite(c) and c > 0 for c in counts):
        raise TrimError(f"true counts {counts} are not two positive numbers")
    if not (math.isfinite(local) and local > 0):
        raise TrimError(f"local k_f {local} is not positive")
    worst = None
    for read in itertools.product(*[sorted({math.floor(c), math.ceil(c)}) for c in counts]):
        error = k_f(*read, n_int, frac, span, shape, tilt) / local - 1
        if worst is None or abs(error) > abs(worst[0]):
            worst = (error, read, code(quotient(*read, n_int, frac, shape, tilt)))
    return worst
