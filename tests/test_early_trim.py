import numpy as np
import pytest

from benches import early_trim
from benches.measure import MeasurementError
from benches.spice import Corner

VDD = 0.7


def corner(folder=None):
    return Corner("tt", "tt", VDD, 25, 1.0, 1.0, 1.5e-16, None, None, folder)


def step_wave(time, rises, falls, slope=10e-12):
    wave = np.zeros_like(time)
    for t in rises:
        wave += np.clip((time - t) / slope + 0.5, 0, 1)
    for t in falls:
        wave -= np.clip((time - t) / slope + 0.5, 0, 1)
    return VDD * wave


def slot_wave(lags, early, cleared=None, slots=None):
    """ref, fb and early as the bench's deck makes them, with early set after each comparison."""
    slots = len(lags) if slots is None else slots
    time = np.linspace(0, slots * early_trim.SLOT, slots * 4000 + 1)
    starts = early_trim.SLOT * np.arange(slots)
    ref_rise = starts + early_trim.MEASURE_REF
    fb_rise = np.sort(np.concatenate([starts + early_trim.CLEAR_FB, ref_rise + np.asarray(lags)]))
    cleared = [0] * slots if cleared is None else cleared
    rises, falls = [], []
    for start, clear, flag in zip(starts, cleared, early):
        level = 0
        for t, value in ((start + 0.15e-9, clear), (start + 0.75e-9, flag)):
            if value and not level:
                rises.append(t)
            if level and not value:
                falls.append(t)
            level = value
        if level:
            falls.append(start + early_trim.SLOT + 0.05e-9)
    return {
        "time": time,
        "v(ref)": step_wave(time, ref_rise, ref_rise + early_trim.HIGH),
        "v(fb)": step_wave(time, fb_rise, fb_rise + 100e-12),
        "v(early)": step_wave(time, rises, falls),
    }


def test_code_levels_most_significant_first():
    assert early_trim.code_levels(16) == [1, 0, 0, 0, 0]
    assert early_trim.code_levels(1) == [0, 0, 0, 0, 1]
    assert early_trim.code_levels(22) == [1, 0, 1, 1, 0]
    for bad in (-1, 32, 2.5):
        with pytest.raises(ValueError):
            early_trim.code_levels(bad)


def test_bit_source_changes_at_each_slot():
    text = early_trim.bit_source([1, 0, 1], VDD)
    values = [float(x) for x in text.split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == VDD
    assert np.interp(early_trim.SLOT + 0.5e-9, times, levels) == 0.0
    assert np.interp(2 * early_trim.SLOT + 0.5e-9, times, levels) == VDD


def test_deck_ties_the_trim_bits_to_the_pfd_in_order():
    deck = early_trim.comparison_deck(corner(), [16, 1], [0.0, 5e-12])
    assert "Xpfd ref fb rst_n up dn early in_window trim4 trim3 trim2 trim1 trim0 VDD VSS pfd" in deck
    source = next(line for line in deck.splitlines() if line.startswith("Vtrim4 "))
    values = [float(x) for x in source[source.index("(") + 1:source.index(")")].split()]
    assert values[1] == VDD and values[-1] == 0.0
    with pytest.raises(ValueError):
        early_trim.comparison_deck(corner(), [16, 1], [0.0])


def test_slot_results_read_lag_and_flag():
    lags = [-4e-12, 6e-12, 2.5e-12]
    wave = slot_wave(lags, [0, 1, 1])
    measured, early = early_trim.slot_results(wave, 3, VDD)
    assert measured == pytest.approx(lags, abs=0.05e-12)
    assert list(early) == [0, 1, 1]


def test_slot_results_fail_when_early_did_not_clear():
    wave = slot_wave([1e-12, 1e-12], [1, 1], cleared=[0, 1])
    with pytest.raises(MeasurementError):
        early_trim.slot_results(wave, 2, VDD)


def test_slot_results_fail_on_a_missing_edge():
    wave = slot_wave([1e-12, 1e-12], [0, 1])
    with pytest.raises(MeasurementError):
        early_trim.slot_results(wave, 3, VDD)


def test_slot_results_fail_on_an_undecided_flag():
    wave = slot_wave([1e-12], [1])
    wave["v(early)"] = np.where(wave["time"] > 0.7e-9, VDD / 2, wave["v(early)"])
    with pytest.raises(MeasurementError):
        early_trim.slot_results(wave, 1, VDD)


def test_narrowed_keeps_the_side_that_flips():
    assert early_trim.narrowed((-8e-12, 8e-12), 0.0, 0) == (0.0, 8e-12)
    assert early_trim.narrowed((-8e-12, 8e-12), 0.0, 1) == (-8e-12, 0.0)
    with pytest.raises(MeasurementError):
        early_trim.narrowed((-8e-12, 8e-12), 9e-12, 1)
    with pytest.raises(MeasurementError):
        early_trim.narrowed((-8e-12, 8e-12), 0.0, 2)


def test_threshold_is_midway_between_the_closest_readings():
    lags = [-10e-12, -2e-12, 1e-12, 3e-12]
    flags = [0, 0, 1, 1]
    assert early_trim.threshold(lags, flags) == pytest.approx(-0.5e-12)
    assert early_trim.threshold(lags[::-1], flags[::-1]) == pytest.approx(-0.5e-12)


def test_threshold_fails_on_crossed_or_one_sided_readings():
    with pytest.raises(MeasurementError):
        early_trim.threshold([-2e-12, 1e-12], [1, 0])
    with pytest.raises(MeasurementError):
        early_trim.threshold([-2e-12, 1e-12], [0, 0])
    with pytest.raises(MeasurementError):
        early_trim.threshold([-2e-12, np.nan], [0, 1])
    with pytest.raises(MeasurementError):
        early_trim.threshold([-2e-12, 1e-12], [0, 3])
    with pytest.raises(MeasurementError):
        early_trim.threshold([-2e-12, 1e-12], [0])


def fake_run(true_thresholds, skew=0.3e-12):
    """A comparison run whose early flips at each code's threshold, with the ports skew behind the source."""
    def run(corner, codes, lags, name, sigvt=0.0):
        measured = np.asarray(lags) + skew
        early = np.array([int(m > true_thresholds[c]) for c, m in zip(codes, measured)])
        return measured, early
    return run


def test_search_finds_known_thresholds(monkeypatch):
    truth = {0: -14.3e-12, 5: 3.71e-12, 31: 17.02e-12}
    monkeypatch.setattr(early_trim, "comparison_run", fake_run(truth))
    found = early_trim.search(corner(), list(truth), "fake")
    resolution = (early_trim.BRACKET[1] - early_trim.BRACKET[0]) / 2**early_trim.ROUNDS
    for code, value in truth.items():
        assert found[code] == pytest.approx(value, abs=resolution)


def test_search_fails_when_a_threshold_is_outside_the_bracket(monkeypatch):
    monkeypatch.setattr(early_trim, "comparison_run", fake_run({0: 0.0, 1: 40e-12}))
    with pytest.raises(MeasurementError):
        early_trim.search(corner(), [0, 1], "fake")


def test_trim_figures_of_a_known_line():
    values = (-15 + 1.0 * np.arange(32)) * 1e-12
    figures = early_trim.trim_figures(values)
    assert figures["step_ps"] == pytest.approx(1.0)
    assert figures["threshold_low_ps"] == pytest.approx(-15.0)
    assert figures["threshold_high_ps"] == pytest.approx(16.0)
    assert figures["threshold_preset_ps"] == pytest.approx(1.0)
    assert figures["monotonic"] == 1.0
    doubled = early_trim.trim_figures(2 * values)
    assert doubled["step_ps"] == pytest.approx(2.0)


def test_trim_figures_pick_the_worst_step_in_either_order():
    steps = np.array([1.2, 0.7, 1.0, 1.1])
    rising = np.concatenate([[0.0], np.cumsum(steps)]) * 1e-12
    falling_steps = np.concatenate([[0.0], np.cumsum(steps[::-1])]) * 1e-12
    for values in (rising, falling_steps):
        figures = early_trim.trim_figures(values, preset=2)
        assert figures["step_min_ps"] == pytest.approx(0.7)
        assert figures["step_max_ps"] == pytest.approx(1.2)


def test_trim_figures_flag_a_reversed_line():
    values = (-15 + 1.0 * np.arange(32)) * 1e-12
    figures = early_trim.trim_figures(values[::-1])
    assert figures["monotonic"] == 0.0
    assert figures["step_ps"] == pytest.approx(-1.0)
    kinked = values.copy()
    kinked[16] = kinked[15] - 0.2e-12
    figures = early_trim.trim_figures(kinked)
    assert figures["monotonic"] == 0.0
    assert figures["step_min_ps"] == pytest.approx(-0.2)


def test_trim_figures_fail_on_garbled_input():
    with pytest.raises(MeasurementError):
        early_trim.trim_figures([1e-12])
    with pytest.raises(MeasurementError):
        early_trim.trim_figures([1e-12, np.nan, 3e-12])
    with pytest.raises(MeasurementError):
        early_trim.trim_figures([1e-12, 2e-12], preset=16)


def test_mismatch_figures_take_the_extremes_in_either_order():
    values = [2e-12, -1.5e-12, 4e-12]
    for ordered in (values, values[::-1]):
        figures = early_trim.mismatch_figures(ordered)
        assert figures["preset_low_ps"] == pytest.approx(-1.5)
        assert figures["preset_high_ps"] == pytest.approx(4.0)
    with pytest.raises(MeasurementError):
        early_trim.mismatch_figures([1e-12])


def test_settle_delay_takes_the_first_flag_edge_after_fb():
    assert early_trim.settle_delay(1.0e-9, [0.5e-9, 1.1e-9, 1.3e-9]) == pytest.approx(100e-12)
    # an edge after the next fb edge belongs to the next comparison
    with pytest.raises(MeasurementError):
        early_trim.settle_delay(1.0e-9, [0.5e-9, 2.1e-9], before=2.0e-9)


@pytest.mark.parametrize("edges", [[], [0.9e-9], [np.nan, 1.1e-9]])
def test_settle_delay_fails_without_a_clean_edge(edges):
    with pytest.raises(MeasurementError):
        early_trim.settle_delay(1.0e-9, edges)


def settle_wave(rise_delay, fall_delay, lag=early_trim.SETTLE_LAG):
    """ref, fb and early of the lead, lag, lead deck, early rising and falling the delays after fb."""
    slots = 3
    time = np.linspace(0, slots * early_trim.SLOT, slots * 4000 + 1)
    ref = early_trim.SLOT * np.arange(slots) + early_trim.MEASURE_REF
    fb = ref + np.array([-lag, lag, -lag])
    return {
        "time": time,
        "v(ref)": step_wave(time, ref, ref + early_trim.HIGH),
        "v(fb)": step_wave(time, fb, fb + early_trim.HIGH),
        "v(early)": step_wave(time, [fb[1] + rise_delay], [fb[2] + fall_delay]),
    }


@pytest.mark.parametrize("rise, fall", [(100e-12, 80e-12), (80e-12, 100e-12)])
def test_fb_to_early_takes_the_slower_flag_edge_in_either_order(monkeypatch, tmp_path, rise, fall):
    decks = []
    monkeypatch.setattr(early_trim.spice, "simulate", lambda corner, name, body: decks.append(body))
    monkeypatch.setattr(early_trim.spice, "read_raw", lambda path: settle_wave(rise, fall))
    assert early_trim.fb_to_early(corner(tmp_path)) == pytest.approx(100e-12, abs=0.1e-12)
    # no clearing pulse: three fb pulses for three comparisons
    assert decks[0].count("Vfb_source") == 1


def test_fb_to_early_fails_when_early_does_not_return(monkeypatch, tmp_path):
    wave = settle_wave(100e-12, 80e-12)
    wave["v(early)"] = step_wave(wave["time"], [1.63e-9], [])
    monkeypatch.setattr(early_trim.spice, "simulate", lambda *a: None)
    monkeypatch.setattr(early_trim.spice, "read_raw", lambda path: wave)
    with pytest.raises(MeasurementError):
        early_trim.fb_to_early(corner(tmp_path))


def test_fb_to_early_fails_on_a_missing_fb_edge(monkeypatch, tmp_path):
    wave = settle_wave(100e-12, 80e-12)
    wave["v(fb)"] = step_wave(wave["time"], [0.47e-9, 1.53e-9], [0.62e-9, 1.68e-9])
    monkeypatch.setattr(early_trim.spice, "simulate", lambda *a: None)
    monkeypatch.setattr(early_trim.spice, "read_raw", lambda path: wave)
    with pytest.raises(MeasurementError):
        early_trim.fb_to_early(corner(tmp_path))


def test_deck_without_clearing_has_one_fb_pulse_a_slot():
    deck = early_trim.comparison_deck(corner(), [16, 16], [-30e-12, 30e-12], clear=False)
    fb = next(line for line in deck.splitlines() if line.startswith("Vfb_source"))
    points = fb[fb.index("(") + 1:fb.rindex(")")].split()
    # a start point and four points a pulse
    assert len(points) == 2 * (1 + 4 * 2)
    assert float(points[2]) == pytest.approx(early_trim.MEASURE_REF - 30e-12)
