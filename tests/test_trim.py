import itertools
import math

import pytest

from model import trim
from model.plant import TuningCurve
from tests.logic import cases, plants


def slope_by_lock_point(low, high, n_int, frac, rho, tau):
    """k_f (1/V, taps 100 mV apart) from the design curve's slope at the straight line's lock point."""
    target = trim.COUNT_LENGTH * (n_int + frac / 65536) / n_int
    span = high - low
    u = (2 * target - low - high) / span
    slope = span * (1 - 3 * rho * u * u + 2 * tau * u) / (1 - rho)
    return 10 * slope / target


def test_a_straight_line_reads_its_secant():
    # counts 7.2% apart about a channel count of 1536 over 100 mV read 0.703 per V
    assert trim.k_f(1482, 1590, 8, 0, 0.1, shape=0, tilt=0) == pytest.approx(0.703125)
    assert trim.quotient(1482, 1590, 8, 0, 0, 0) == math.floor(0.703125 * 2**26)
    assert trim.code(trim.quotient(1482, 1590, 8, 0, 0, 0)) == plants.icp_code(0.703125) == 4
    # the same counts over taps 50 mV apart read twice the gain
    assert trim.k_f(1482, 1590, 8, 0, 0.05, shape=0, tilt=0) == pytest.approx(2 * 0.703125)


def test_shape_and_tilt_scale_the_secant_by_the_design_curve():
    # at mid the shape alone lifts the secant by 1 / (1 - rho); a quarter tap above mid the
    # tilt adds 2 tau u and the shape takes 3 rho u^2
    assert trim.k_f(1482, 1590, 8, 0, 0.1, shape=64, tilt=-100) == pytest.approx(0.703125 / (1 - 1 / 16))
    above = (1482 - 27, 1590 - 27)
    rho, tau = 64 / 1024, -100 / 1024
    assert trim.lock_point(*above, 8, 0) == pytest.approx(0.5)
    assert trim.k_f(*above, 8, 0, 0.1, shape=64, tilt=-100) == pytest.approx(
        0.703125 * (1 - 3 * rho / 4 + tau) / (1 - rho))
    # a tilt of the other sign moves the read the other way, by as much
    down = trim.k_f(*above, 8, 0, 0.1, shape=64, tilt=-100)
    up = trim.k_f(*above, 8, 0, 0.1, shape=64, tilt=100)
    assert up - down == pytest.approx(0.703125 * 2 * 2 * 100 / 1024 * 0.5 / (1 - rho))


@pytest.mark.parametrize(
    "counts", [(1570, 1694, 6, 26214), (1651, 1783, 9, 39322), (1695, 1800, 7, 65535), (1560, 1725, 8, 1)],
)
@pytest.mark.parametrize("tilt", [-12, 0, 73])
def test_the_slope_follows_the_design_curve_at_the_lock_point(counts, tilt):
    rho, tau = trim.SHAPE / 2**trim.SHAPE_BITS, tilt / 2**trim.SHAPE_BITS
    assert trim.k_f(*counts, 0.1, tilt=tilt) == pytest.approx(slope_by_lock_point(*counts, rho, tau), rel=1e-12)
    assert trim.quotient(*counts, tilt=tilt) == math.floor(slope_by_lock_point(*counts, rho, tau) * 2**26)


def test_counts_that_fall_read_no_gain_and_the_largest_code():
    assert trim.quotient(1590, 1482, 8, 0) == 0
    assert trim.code(trim.quotient(1590, 1482, 8, 0)) == 7
    assert trim.code(2**32 - 1) == 0


def test_code_steps_at_the_relation():
    for code in range(1, 7):
        threshold = trim.ICP_K0 * trim.POWERS[trim.ICP_C0 + 7 - code]
        assert trim.code(threshold) == code
        assert trim.code(threshold + 1) == code - 1


def secant_counts(parameters, band, ratio):
    curve = TuningCurve(parameters, band)
    n_int = plants.split_ratio(ratio)[0]
    return [trim.COUNT_LENGTH * curve.frequency(v) / (n_int * parameters.f_ref) for v in (parameters.v_low, parameters.v_high)]


def test_a_secant_20_percent_above_the_slope_trims_to_the_slope_code():
    bent = cases.secant_plant(plants.load("tt"))
    ratio = cases.secant_ratio(bent)
    band = cases.SECANT_BAND
    n_int, frac = plants.split_ratio(ratio)
    assert plants.search_pair(bent, ratio * bent.f_ref)[0] == band
    counts = secant_counts(bent, band, ratio)
    curve = TuningCurve(bent, band)
    secant = 2 * (counts[1] - counts[0]) / (counts[1] + counts[0]) / (bent.v_high - bent.v_low)
    assert secant / curve.k_f(curve.vctrl(ratio * bent.f_ref)) == pytest.approx(cases.SECANT_EXCESS, rel=2e-3)
    wanted = cases.slope_code(bent, band, ratio * bent.f_ref)
    assert wanted == cases.SECANT_CODE
    assert cases.secant_code(bent, band) == wanted - 1
    for read in itertools.product(*[(math.floor(c), math.ceil(c)) for c in counts]):
        assert trim.code(trim.quotient(*read, n_int, frac)) == wanted, read


def brute_worst(counts, n_int, frac, span, local):
    reads = itertools.product(*[(math.floor(c), math.ceil(c)) for c in counts])
    return max((abs(trim.k_f(*read, n_int, frac, span) / local - 1), read) for read in reads)


@pytest.mark.parametrize("counts", [(1500.02, 1619.98), (1500.98, 1619.02)])
def test_worst_phase_picks_the_furthest_read_in_both_orders(counts):
    # the floors of the two counts lie far apart in the first, the ceilings in the second
    error, read, code = trim.worst_phase(counts, 8, 4096, 0.1, 0.7)
    worst, where = brute_worst(counts, 8, 4096, 0.1, 0.7)
    assert abs(error) == pytest.approx(worst) and tuple(read) == where
    assert code == trim.code(trim.quotient(*read, 8, 4096))
    others = {abs(trim.k_f(*r, 8, 4096, 0.1) / 0.7 - 1) for r in itertools.product(*[(math.floor(c), math.ceil(c)) for c in counts])}
    assert len(others) == 4


@pytest.mark.parametrize(
    "counts, local",
    [((1500.0,), 0.7), ((1500.0, 1560.0, 1620.0), 0.7), ((1500.0, float("nan")), 0.7), ((1500.0, -3.0), 0.7),
     ((1500.0, 1620.0), 0.0), ((1500.0, 1620.0), float("inf"))],
)
def test_worst_phase_refuses_garbled_counts(counts, local):
    with pytest.raises(trim.TrimError):
        trim.worst_phase(counts, 8, 0, 0.1, local)


@pytest.mark.parametrize(
    "values", [(1500.0, 1620, 8, 0), (1500, 4096, 8, 0), (1500, 1620, 0, 0), (1500, 1620, 8, -1), (1500, 1620, 16, 0),
               (1500, 1620, 8, 0, 256, 0), (1500, 1620, 8, 0, 42, 128), (1500, 1620, 8, 0, 42, -129),
               (1500, 1620, 8, 0, 42, 2.5)],
)
def test_trim_refuses_garbled_inputs(values):
    with pytest.raises(trim.TrimError):
        trim.quotient(*values)
