import numpy as np
import pytest

from benches import dtc
from benches.measure import MeasurementError


def test_straight_line_deviation_finds_one_bump():
    values = 3.0 * np.arange(16) + 10.0
    values[5] += 2.0
    index = np.arange(16)
    slope, offset = np.polyfit(index, values, 1)
    expected = abs(values[5] - (slope * 5 + offset))
    assert dtc.straight_line_deviation(values) == pytest.approx(expected)
    assert 1.8 < dtc.straight_line_deviation(values) < 2.0


def test_straight_line_deviation_keeps_sign_out():
    up = np.arange(8, dtype=float)
    down = up.copy()
    up[3] += 1.0
    down[3] -= 1.0
    assert dtc.straight_line_deviation(up) == pytest.approx(dtc.straight_line_deviation(down))


def test_straight_line_deviation_of_a_line_is_zero():
    assert dtc.straight_line_deviation(1.5 * np.arange(64) + 40.0) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bad", [[1.0, 2.0], [1.0, np.nan, 3.0], [[1.0, 2.0, 3.0]], []])
def test_straight_line_deviation_rejects_bad_input(bad):
    with pytest.raises(MeasurementError):
        dtc.straight_line_deviation(bad)


def test_mean_step_uses_end_points():
    values = [100.0, 101.0, 103.5, 104.0, 108.0]
    assert dtc.mean_step(values) == pytest.approx(2.0)


@pytest.mark.parametrize("bad", [[5.0, 4.0, 3.0], [1.0], [1.0, np.inf]])
def test_mean_step_rejects_falling_or_short_input(bad):
    with pytest.raises(MeasurementError):
        dtc.mean_step(bad)


def test_extra_edges_counts_a_glitch():
    inputs = [1e-9, 5e-9]
    assert dtc.extra_edges(inputs, [1.3e-9, 5.3e-9]) == 0
    assert dtc.extra_edges(inputs, [1.3e-9, 1.6e-9, 5.3e-9]) == 1
    assert dtc.extra_edges(inputs, [1.3e-9, 5.3e-9, 5.5e-9, 5.9e-9]) == 2


def test_extra_edges_ignores_output_before_first_input():
    assert dtc.extra_edges([1e-9], [0.5e-9, 1.2e-9]) == 0


def test_extra_edges_does_not_care_for_input_order():
    assert dtc.extra_edges([5e-9, 1e-9], [1.3e-9, 1.4e-9, 5.3e-9]) == 1


def test_extra_edges_fails_on_a_missing_output_edge():
    with pytest.raises(MeasurementError):
        dtc.extra_edges([1e-9, 5e-9], [1.3e-9])
    with pytest.raises(MeasurementError):
        dtc.extra_edges([], [1.3e-9])
    with pytest.raises(MeasurementError):
        dtc.extra_edges([1e-9], [np.nan])


def test_code_bits_and_range():
    assert dtc.code_bits(1023) == [1] * 10
    assert dtc.code_bits(64 + 5) == [1, 0, 1, 0, 0, 0, 1, 0, 0, 0]
    for bad in (-1, 1024, 2.5):
        with pytest.raises(ValueError):
            dtc.code_bits(bad)


def test_delay_code_maps_coarse_and_fine():
    # 1 ps steps, a coarse step of 40 fine steps
    assert dtc.delay_code(0.0, 1e-12, 40.0) == 0
    assert dtc.delay_code(85e-12, 1e-12, 40.0) == (2 << 6) | 5
    assert dtc.delay_code(330e-12, 1e-12, 40.0) == (8 << 6) | 10
    # past the last tap the fine code saturates
    assert dtc.delay_code(2e-9, 1e-12, 40.0) == 1023
    with pytest.raises(MeasurementError):
        dtc.delay_code(85e-12, 0.0, 40.0)


def table(coarse_inl, fine_inl):
    return {
        "range_ps": 800.0,
        "lsb_ps": 1.0,
        "coarse_step_ps": 48.0,
        "coarse_step_lsb": 48.0,
        "coarse_inl_ps": coarse_inl,
        "fine_inl_ps": fine_inl,
        "power_uw": 50.0,
    }


FOUND = {"fixed": 0, "plan": 1, "fixed_window_ps": 300.0}


@pytest.mark.parametrize("coarse, fine", [(0.7, 0.3), (0.3, 0.7)])
def test_summary_takes_the_larger_inl(coarse, fine):
    figures = dtc.summary(table(coarse, fine), FOUND)
    assert figures["inl_ps"] == 0.7
    assert list(figures)[:7] == [
        "range_ps",
        "lsb_ps",
        "coarse_step_ps",
        "coarse_step_lsb",
        "inl_ps",
        "extra_edges",
        "extra_edges_plan_timing",
    ]
    assert figures["extra_edges"] == 0 and figures["extra_edges_plan_timing"] == 1


def test_summary_fails_on_a_missing_value():
    broken = table(0.1, 0.2)
    del broken["range_ps"]
    with pytest.raises(KeyError):
        dtc.summary(broken, FOUND)


def test_rest_state_follows_the_code():
    state = dtc.rest_state(64 + 1, 0.7)
    assert state["xdtc.s6"] == 0.7 and state["xdtc.p6"] == 0.0
    assert state["xdtc.s7"] == 0.0 and state["xdtc.p7"] == 0.7
    assert state["xdtc.g0"] == 0.7 and state["xdtc.a0"] == 0.0
    assert state["xdtc.g1"] == 0.0 and state["xdtc.a1"] == 0.7
    assert state["xdtc.t0"] == 0.7 and state["xdtc.u0"] == 0.0 and state["xdtc.f"] == 0.0


def test_rest_state_rejects_a_code_out_of_range():
    with pytest.raises(ValueError):
        dtc.rest_state(1024, 0.7)
