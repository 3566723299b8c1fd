import itertools
import math

import pytest

from model import trim
from model.plant import TuningCurve
from tests.logic import cases, plants


def slope_by_lock_point(low, mid, high, n_int, frac, rho):
    """k_f (1/V, taps 100 mV apart) from the cubic's slope at the straight line's lock point."""
    target = trim.COUNT_LENGTH * (n_int + frac / 65536) / n_int
    span = high - low
    u = (2 * target - low - high) / span
    slope = span * (1 - 3 * rho * u * u) / (1 - rho) + 2 * u * (high + low - 2 * mid)
    return 10 * slope / target


def test_a_straight_line_reads_its_secant():
    # counts 7.2% apart about a mid of 1024 over 100 mV read 0.703 per V
    assert trim.k_f(988, 1024, 1060, 8, 0, 0.1, shape=0) == pytest.approx(0.703125)
    assert trim.quotient(988, 1024, 1060, 8, 0, 0) == math.floor(0.703125 * 2**26)
    assert trim.code(trim.quotient(988, 1024, 1060, 8, 0, 0)) == plants.icp_code(0.703125) == 4
    # the same counts over taps 50 mV apart read twice the gain
    assert trim.k_f(988, 1024, 1060, 8, 0, 0.05, shape=0) == pytest.approx(2 * 0.703125)


@pytest.mark.parametrize(
    "counts", [(1047, 1093, 1129, 6, 26214), (1101, 1150, 1189, 9, 39322), (1130, 1170, 1200, 7, 65535), (1040, 1100, 1150, 8, 1)],
)
def test_the_slope_follows_the_cubic_at_the_lock_point(counts):
    rho = trim.SHAPE / 2**trim.SHAPE_BITS
    assert trim.k_f(*counts, 0.1) == pytest.approx(slope_by_lock_point(*counts, rho), rel=1e-12)
    assert trim.quotient(*counts) == math.floor(slope_by_lock_point(*counts, rho) * 2**26)


def test_counts_that_fall_read_no_gain_and_the_largest_code():
    assert trim.quotient(1060, 1024, 988, 8, 0) == 0
    assert trim.code(trim.quotient(1060, 1024, 988, 8, 0)) == 7
    assert trim.code(2**32 - 1) == 0


def test_code_steps_at_the_relation():
    for code in range(1, 7):
        threshold = trim.ICP_K0 * trim.POWERS[trim.ICP_C0 + 7 - code]
        assert trim.code(threshold) == code
        assert trim.code(threshold + 1) == code - 1


def secant_counts(parameters, band, ratio):
    curve = TuningCurve(parameters, band)
    n_int = plants.split_ratio(ratio)[0]
    return [trim.COUNT_LENGTH * curve.frequency(v) / (n_int * parameters.f_ref)
            for v in (parameters.v_low, parameters.v_mid, parameters.v_high)]


def test_a_secant_20_percent_above_the_slope_trims_to_the_slope_code():
    bent = cases.secant_plant(plants.load("tt"))
    ratio = cases.secant_ratio(bent)
    band = cases.SECANT_BAND
    n_int, frac = plants.split_ratio(ratio)
    assert plants.search_pair(bent, ratio * bent.f_ref)[0] == band
    counts = secant_counts(bent, band, ratio)
    wanted = cases.slope_code(bent, band, ratio * bent.f_ref)
    assert wanted == cases.SECANT_CODE
    assert cases.secant_code(bent, band) == wanted - 1
    for read in itertools.product(*[(math.floor(c), math.ceil(c)) for c in counts]):
        assert trim.code(trim.quotient(*read, n_int, frac)) == wanted, read


def brute_worst(counts, n_int, frac, span, local):
    reads = itertools.product(*[(math.floor(c), math.ceil(c)) for c in counts])
    return max((abs(trim.k_f(*read, n_int, frac, span) / local - 1), read) for read in reads)


@pytest.mark.parametrize("counts", [(1000.02, 1040.5, 1079.98), (1000.98, 1040.5, 1079.02)])
def test_worst_phase_picks_the_furthest_read_in_both_orders(counts):
    # the floors of the outer counts lie far apart in the first, the ceilings in the second
    error, read, code = trim.worst_phase(counts, 8, 4096, 0.1, 0.7)
    worst, where = brute_worst(counts, 8, 4096, 0.1, 0.7)
    assert abs(error) == pytest.approx(worst) and tuple(read) == where
    assert code == trim.code(trim.quotient(*read, 8, 4096))
    others = {abs(trim.k_f(*r, 8, 4096, 0.1) / 0.7 - 1) for r in itertools.product(*[(math.floor(c), math.ceil(c)) for c in counts])}
    assert len(others) == 8


@pytest.mark.parametrize(
    "counts, local",
    [((1000.0, 1040.0), 0.7), ((1000.0, float("nan"), 1080.0), 0.7), ((1000.0, 1040.0, -3.0), 0.7),
     ((1000.0, 1040.0, 1080.0), 0.0), ((1000.0, 1040.0, 1080.0), float("inf"))],
)
def test_worst_phase_refuses_garbled_counts(counts, local):
    with pytest.raises(trim.TrimError):
        trim.worst_phase(counts, 8, 0, 0.1, local)


@pytest.mark.parametrize(
    "values", [(1000.0, 1040, 1080, 8, 0), (1000, 1040, 4096, 8, 0), (1000, 1040, 1080, 0, 0), (1000, 1040, 1080, 8, -1),
               (1000, 1040, 1080, 16, 0)],
)
def test_trim_refuses_garbled_inputs(values):
    with pytest.raises(trim.TrimError):
        trim.quotient(*values)
