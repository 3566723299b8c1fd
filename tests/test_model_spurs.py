import math

import numpy as np
import pytest

from model import loop, spurs
from model.parameters import plan_values


def dtc_values(**changes):
    return plan_values(dtc_lsb=1.83e-12, dtc_coarse_step=39.6e-12, **changes)


def test_residues_of_a_quarter():
    assert spurs.residues(16384, 6) == pytest.approx([0, 0.25, 0.5, 0.75, 0, 0.25])


def test_near_integer_residues_carry_the_dither_and_stay_in_range():
    shares = spurs.residues(1, 5000)
    assert spurs.uses_dither(1) and spurs.uses_dither(65535) and not spurs.uses_dither(16384)
    assert shares.min() >= 0 and shares.max() < 1.25
    assert shares[1] == pytest.approx(65537 / 65536)
    assert shares[2] == pytest.approx(2 / 65536)


def test_dtc_codes_split_coarse_and_fine():
    codes = spurs.dtc_codes(np.array([0.0, 0.5, 1.0]), 228, 22)
    assert list(codes) == [0, (5 << 6) | 4, (10 << 6) | 8]


def test_exact_dtc_leaves_only_rounding():
    p = plan_values(ratio=9.25, dtc_lsb=1e-12, dtc_coarse_step=20e-12)
    gain = 1 / (p.f_out * p.dtc_lsb)
    errors = spurs.residual_errors(p, 16384, 400, round(gain), 20)
    assert np.max(np.abs(errors)) <= 0.5e-12 + abs(round(gain) - gain) * 1e-12 + 1e-18


def test_coarse_step_rounding_shows_in_the_residue():
    p = dtc_values(ratio=9.6)
    errors = spurs.residual_errors(p, 39322, 2000, 228, 22)
    assert np.max(errors) - np.min(errors) > 2e-12


def test_inl_adds_to_the_delay():
    inl = np.zeros(1024)
    inl[(2 << 6) | 5] = 3e-12
    p = dtc_values(dtc_inl=inl)
    codes = np.array([(2 << 6) | 5, (2 << 6) | 6])
    delays = spurs.dtc_delay(p, codes, 40e-12)
    assert delays == pytest.approx([80e-12 + 5 * 1.83e-12 + 3e-12, 80e-12 + 6 * 1.83e-12])


def test_converged_gain_matches_the_period():
    p = plan_values(ratio=9.25, dtc_lsb=1e-12, dtc_coarse_step=40e-12)
    assert abs(spurs.converged_gain(p, 16384, 40) - 1 / (p.f_out * 1e-12)) <= 1


def test_spur_level_of_a_known_sine():
    p = plan_values(ratio=9.6)
    count = 1000
    deviation = 1e-12 * np.sin(2 * np.pi * 10 * np.arange(count) / count)
    offsets, levels = spurs.spur_levels_dbc(p, deviation)
    assert offsets[np.argmax(levels)] == pytest.approx(10 * p.f_ref / count)
    assert levels.max() == pytest.approx(20 * math.log10(math.pi * 2.4e9 * 1e-12), abs=0.01)


def test_loop_passes_slow_errors_and_filters_fast_ones():
    p = plan_values(ratio=9.6)
    count = 2000
    k = np.arange(spurs.SETTLE_CYCLES + count)
    for lines, expected in [(4, 1.0), (400, abs(loop.closed_loop(p, 400 * p.f_ref / count)))]:
        errors = 1e-12 * np.sin(2 * np.pi * lines * k / count)
        deviation = spurs.output_deviation(p, errors)
        amplitude = 2 * abs(np.fft.rfft(deviation)[lines]) / count
        assert amplitude == pytest.approx(1e-12 * expected, rel=0.05)


def test_spur_at_the_plan_is_below_the_stretch_limit():
    level, offset, jitter = spurs.channel_spurs(dtc_values(), 9, 39322)
    assert -70 < level < -35
    assert 0 < offset < 125e6
    assert 0 < jitter < 2e-12


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_picks_the_highest_level_in_either_order(order):
    results = [(-50.0, 1e6, 1e-13), (-40.0, 2e6, 2e-13), (-45.0, 3e6, 3e-13)][::order]
    assert spurs.worst_of(results) == (-40.0, 2e6, 2e-13)


def test_worst_of_refuses_nothing_or_nan():
    with pytest.raises(ValueError):
        spurs.worst_of([])
    with pytest.raises(ValueError):
        spurs.worst_of([(float("nan"), 1e6, 0.0)])
