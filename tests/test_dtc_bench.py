import numpy as np
import pytest

from benches import dtc, spice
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


def test_delay_code_maps_coarse_and_fine():
    # 1 ps steps, a coarse step of 40 fine steps
    assert dtc.delay_code(0.0, 1e-12, 40.0) == 0
    assert dtc.delay_code(85e-12, 1e-12, 40.0) == (2 << 6) | 5
    assert dtc.delay_code(330e-12, 1e-12, 40.0) == (8 << 6) | 10
    # past the last tap the fine code saturates
    assert dtc.delay_code(2e-9, 1e-12, 40.0) == 1023
    with pytest.raises(MeasurementError):
        dtc.delay_code(85e-12, 0.0, 40.0)


def table(coarse_inl=0.3, fine_inl=0.2):
    return {
        "range_ps": 800.0,
        "lsb_ps": 1.0,
        "coarse_step_ps": 48.0,
        "coarse_step_lsb": 48.0,
        "coarse_inl_ps": coarse_inl,
        "fine_inl_ps": fine_inl,
        "power_uw": 50.0,
        "last_ps": 1120.0,
        "last_code0_ps": 930.0,
        "delays_ps": {0: 120.0, 63: 183.0, 1023: 1000.0},
    }


FOUND = {"fixed": 0, "plan": 1, "fixed_window_ps": 300.0, "return_ps": 250.0}


def test_summary_names_and_order():
    figures = dtc.summary(table(), FOUND, 100e-12, 1.6e-9)
    assert list(figures) == [
        "range_ps",
        "lsb_ps",
        "coarse_step_ps",
        "coarse_step_lsb",
        "extra_edges",
        "extra_edges_plan_timing",
        "code_window_ps",
        "last_ps",
        "last_code0_ps",
        "return_ps",
        "fb_to_early_ps",
        "last_margin_ps",
        "div_high_ps",
        "div_high_margin_ps",
    ]
    assert figures["extra_edges"] == 0 and figures["extra_edges_plan_timing"] == 1
    assert figures["code_window_ps"] == 300.0 and figures["return_ps"] == 250.0
    assert figures["fb_to_early_ps"] == pytest.approx(100.0)
    assert figures["last_margin_ps"] == pytest.approx(20.0)
    # at 2 GHz the largest code sent leaves before tap 15's path, so last is at 930 ps
    assert figures["div_high_margin_ps"] == pytest.approx(670.0)
    assert "div_high_margin_ps" not in dtc.summary(table(), FOUND, 100e-12, None)
    doubled = dtc.summary(table(), None, 100e-12, None)
    assert "extra_edges" not in doubled and doubled["last_margin_ps"] == pytest.approx(20.0)


@pytest.mark.parametrize("coarse, fine", [(0.7, 0.3), (0.3, 0.7)])
def test_linearity_summary_takes_the_larger_inl(coarse, fine):
    figures = dtc.linearity_summary(table(coarse, fine))
    assert figures["inl_ps"] == 0.7
    assert figures["coarse_inl_ps"] == coarse and figures["fine_inl_ps"] == fine


def test_summary_fails_on_a_missing_value():
    broken = table()
    del broken["range_ps"]
    with pytest.raises(KeyError):
        dtc.summary(broken, FOUND, 100e-12, 1.6e-9)
    with pytest.raises(KeyError):
        dtc.summary(table(), {"fixed": 0, "plan": 1}, 100e-12, 1.6e-9)
    with pytest.raises(KeyError):
        dtc.summary(table(), {"fixed": 0, "plan": 1, "fixed_window_ps": 300.0}, 100e-12, 1.6e-9)
    no_last = table()
    del no_last["last_code0_ps"]
    with pytest.raises(KeyError):
        dtc.summary(no_last, FOUND, 100e-12, 1.6e-9)


def test_last_margin_known_answer():
    # code 0: last 930, out 120; code 1023: last 1120, out 1000; early 100 after fb
    assert dtc.last_margin(930.0, 120.0, 1120.0, 1000.0, 100.0) == pytest.approx(20.0)
    # an early flag twice as slow fails the margin
    assert dtc.last_margin(930.0, 120.0, 1120.0, 1000.0, 200.0) == pytest.approx(-80.0)


def test_last_margin_takes_the_worse_code_in_either_order():
    assert dtc.last_margin(150.0, 120.0, 1120.0, 1000.0, 10.0) == pytest.approx(20.0)
    assert dtc.last_margin(930.0, 120.0, 1030.0, 1000.0, 10.0) == pytest.approx(20.0)


@pytest.mark.parametrize("values", [
    (930.0, 120.0, 1120.0, float("nan"), 100.0),
    (930.0, 1000.0, 1120.0, 120.0, 100.0),
    (930.0, 120.0, 1120.0, 1000.0, -100.0),
    (930.0, 120.0, 1120.0, 1000.0, None),
])
def test_last_margin_fails_on_garbled_or_swapped_input(values):
    with pytest.raises((MeasurementError, TypeError)):
        dtc.last_margin(*values)


def test_estimated_last_takes_the_later_path():
    scale = table()
    scale.update(coarse_step_ps=58.0, lsb_ps=2.0)
    # code 0 and small codes: tap 15's path
    assert dtc.estimated_last(scale, 0) == pytest.approx(930e-12)
    assert dtc.estimated_last(scale, 5 << 6) == pytest.approx(930e-12)
    # code 1023 trails out by 120 ps; code 15 << 6 by the same
    assert dtc.estimated_last(scale, 15 << 6) == pytest.approx((120.0 + 870.0 + 120.0) * 1e-12)


def test_largest_code_reaches_a_quarter_past_one_period():
    scale = table()
    # 1.25 x 500 ps = 625 ps over code 0: 13 coarse steps of 48 ps and 1 fine step
    assert dtc.largest_code(scale, 500e-12) == (13 << 6) | 1
    assert dtc.largest_code(scale, 1e-9) == 1023


def test_div_high_margin_against_the_largest_code_sent():
    scale = table()
    # code (13, 1) leaves 120 + 625 ps after the input and last 120 ps later, after tap 15's 930
    assert dtc.div_high_margin(scale, 2e-9, 500e-12) == pytest.approx(2e-9 - 930e-12)
    late = {**scale, "last_code0_ps": 700.0}
    assert dtc.div_high_margin(late, 2e-9, 500e-12) == pytest.approx(2e-9 - (120 + 625 + 120) * 1e-12)
    with pytest.raises(MeasurementError):
        dtc.div_high_margin(scale, float("nan"), 500e-12)


def test_return_delay_takes_the_first_fall_after_the_input():
    assert dtc.return_delay(2e-9, [1.2e-9, 2.3e-9, 2.9e-9]) == pytest.approx(0.3e-9)
    assert dtc.return_delay(2e-9, [2.9e-9, 1.2e-9, 2.3e-9]) == pytest.approx(0.3e-9)
    assert dtc.return_delay(1e-9, [1.2e-9, 2.3e-9]) == pytest.approx(0.2e-9)


def test_return_delay_fails_without_a_return():
    with pytest.raises(MeasurementError):
        dtc.return_delay(2e-9, [1.2e-9])
    with pytest.raises(MeasurementError):
        dtc.return_delay(2e-9, [])
    with pytest.raises(MeasurementError):
        dtc.return_delay(2e-9, [np.nan, 2.3e-9])
    with pytest.raises(MeasurementError):
        dtc.return_delay(np.inf, [2.3e-9])


def test_stray_edges_known_answers():
    # one input pulse from 1 to 3 ns, the output rising at 1.3 ns
    assert dtc.stray_edges([1e-9], [3e-9], [1.3e-9], [3.3e-9]) == 0
    # a glitch: out drops at 1.5 ns and rises again at 1.6 ns
    assert dtc.stray_edges([1e-9], [3e-9], [1.3e-9, 1.6e-9], [1.5e-9, 3.3e-9]) == 1
    # out drops at 1.5 ns and stays low until the input falls
    assert dtc.stray_edges([1e-9], [3e-9], [1.3e-9], [1.5e-9]) == 1
    # two glitches
    assert dtc.stray_edges([1e-9], [3e-9], [1.3e-9, 1.6e-9, 1.9e-9], [1.5e-9, 1.8e-9, 3.3e-9]) == 2


def test_stray_edges_per_pulse_and_without_an_input_fall():
    inputs, falls = [1e-9, 5e-9], [3e-9, 7e-9]
    assert dtc.stray_edges(inputs, falls, [1.3e-9, 5.3e-9], [3.3e-9, 7.3e-9]) == 0
    assert dtc.stray_edges(inputs, falls, [1.3e-9, 5.3e-9, 5.6e-9], [3.3e-9, 5.5e-9, 7.3e-9]) == 1
    assert dtc.stray_edges(inputs[::-1], falls[::-1], [1.3e-9, 5.3e-9, 5.6e-9], [3.3e-9, 5.5e-9, 7.3e-9]) == 1
    # a run that ends before the input falls counts every output fall after the first rise
    assert dtc.stray_edges([1e-9], [], [1.3e-9, 1.6e-9], [1.5e-9]) == 1
    # an output fall after the input fell is the pulse's own
    assert dtc.stray_edges([1e-9], [3e-9], [1.3e-9], [3.2e-9]) == 0


def test_stray_edges_fails_on_missing_or_garbled_edges():
    with pytest.raises(MeasurementError):
        dtc.stray_edges([], [3e-9], [1.3e-9], [])
    with pytest.raises(MeasurementError):
        dtc.stray_edges([1e-9, 5e-9], [3e-9], [1.3e-9], [])
    with pytest.raises(MeasurementError):
        dtc.stray_edges([1e-9], [3e-9], [np.nan], [])
    with pytest.raises(MeasurementError):
        dtc.stray_edges([1e-9], [np.inf], [1.3e-9], [])


def test_estimated_delay_known_answer():
    scale = {"delays_ps": {0: 180.0}, "coarse_step_ps": 60.0, "lsb_ps": 2.0}
    assert dtc.estimated_delay(scale, (3 << 6) | 5) == pytest.approx((180.0 + 180.0 + 10.0) * 1e-12)
    assert dtc.estimated_delay(scale, 0) == pytest.approx(180e-12)


def test_output_carries_its_route_load():
    text = (spice.ROOT / "circuits" / "dtc.sp").read_text()
    lines = text[text.index(".subckt dtc "):].split(".ends")[0].splitlines()
    loads = [line.split() for line in lines if line.startswith("C") and line.split()[1:3] == ["out", "VSS"]]
    assert [words[3] for words in loads] == ["{1f*cscale}"]
