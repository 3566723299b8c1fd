import numpy as np
import pytest

from benches import measure
from benches.measure import MeasurementError


def square(frequency, duty=0.5, delay=0.0, stop=20e-9, step=1e-12, vdd=0.7):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, vdd, 0.0)


def test_frequency_known_answer():
    time, wave = square(2.4e9)
    assert measure.frequency(time, wave, 0.35) == pytest.approx(2.4e9, rel=1e-3)


def test_frequency_catches_factor_of_two():
    time, wave = square(1.2e9)
    assert measure.frequency(time, wave, 0.35) == pytest.approx(1.2e9, rel=1e-3)
    assert measure.frequency(time, wave, 0.35) != pytest.approx(2.4e9, rel=0.1)


def test_fine_edges_of_a_sine():
    time = np.arange(0, 1e-9, 3e-12)
    wave = 0.35 + 0.35 * np.sin(2 * np.pi * 4.8e9 * time + 0.3)
    cycles = np.arange(0, 6)
    rising = (cycles - 0.3 / (2 * np.pi)) / 4.8e9
    falling = (cycles + 0.5 - 0.3 / (2 * np.pi)) / 4.8e9
    for expected, direction in ((rising, True), (falling, False)):
        expected = expected[(expected > 2 * 3e-12) & (expected < time[-1] - 2 * 3e-12)]
        found = measure.fine_edges(time, wave, 0.35, rising=direction)
        assert found == pytest.approx(expected, abs=2e-17)


def test_fine_edges_garbled_input_fails():
    time = np.arange(0, 1e-9, 3e-12)
    wave = 0.35 + 0.35 * np.sin(2 * np.pi * 4.8e9 * time)
    with pytest.raises(MeasurementError):
        measure.fine_edges(time[::-1], wave, 0.35)
    with pytest.raises(MeasurementError):
        measure.fine_edges(time, np.where(time > 0.5e-9, np.nan, wave), 0.35)


def test_duty_known_answer():
    time, wave = square(1e9, duty=0.25)
    assert measure.duty(time, wave, 0.35) == pytest.approx(0.25, abs=2e-3)


def test_edges_direction():
    time, wave = square(1e9, duty=0.25, delay=0.1e-9, stop=3e-9)
    rise = measure.edges(time, wave, 0.35, rising=True)
    fall = measure.edges(time, wave, 0.35, rising=False)
    assert rise[0] == pytest.approx(0.1e-9, abs=1.5e-12)
    assert fall[0] == pytest.approx(0.35e-9, abs=1.5e-12)


def test_edges_interpolate():
    time = np.array([0.0, 1e-12, 2e-12])
    wave = np.array([0.0, 0.2, 0.6])
    assert measure.edges(time, wave, 0.4)[0] == pytest.approx(1.5e-12)


def test_phase_error_sign():
    reference = np.array([0.0, 4e-9, 8e-9])
    late = reference + 30e-12
    early = reference - 30e-12
    assert np.allclose(measure.phase_errors(reference, late), 30e-12)
    assert np.allclose(measure.phase_errors(reference, early), -30e-12)


@pytest.mark.parametrize("values", [[3.0, -7.0], [-7.0, 3.0], [7.0, -3.0], [-3.0, 7.0]])
def test_worst_both_orders(values):
    assert measure.worst(values) == 7.0


def test_count_between():
    edges = np.arange(0, 100) * 1e-9
    assert measure.count_between(edges, 10e-9, 20e-9) == 10
    with pytest.raises(MeasurementError):
        measure.count_between(edges, 20e-9, 10e-9)


def test_average_power_known_answer():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 2e-3, 4e-3)
    assert measure.average_power(time, current, 0.7, 0.0, 10e-9) == pytest.approx(0.7 * 3e-3, rel=1e-2)
    assert measure.average_power(time, current, 0.7, 6e-9, 10e-9) == pytest.approx(0.7 * 4e-3, rel=1e-6)


@pytest.mark.parametrize(
    "time, wave",
    [
        ([0.0], [0.0]),
        ([0.0, 1.0, 0.5], [0.0, 1.0, 0.0]),
        ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0]),
        ([0.0, 1.0], [0.0, 1.0, 2.0]),
    ],
)
def test_garbled_input_fails(time, wave):
    with pytest.raises(MeasurementError):
        measure.edges(time, wave, 0.35)


def ramps(rises, starts, vdd=0.7, step=0.1e-12):
    """Linear edges from 0 to vdd of the given 0 to 100% times, each held high for 100 ps."""
    time = np.arange(0.0, 1e-9, step)
    wave = np.zeros_like(time)
    for rise, start in zip(rises, starts):
        up = np.clip((time - start) / rise, 0.0, 1.0)
        down = np.clip((time - start - rise - 100e-12) / rise, 0.0, 1.0)
        wave += vdd * (up - down)
    return time, wave


def test_rise_times_known_answer():
    # 20 to 80% of a linear edge is 0.6 of its whole rise
    time, wave = ramps([10e-12, 30e-12], [100e-12, 500e-12])
    assert measure.rise_times(time, wave, 0.7) == pytest.approx([6e-12, 18e-12], abs=0.05e-12)
    assert measure.rise_times(time, wave, 0.7, start=300e-12) == pytest.approx([18e-12], abs=0.05e-12)


def test_rise_times_skip_falling_edges():
    # high at rest, a 20 ps fall at 100 ps and a 10 ps rise at 220 ps
    time = np.arange(0.0, 1e-9, 0.1e-12)
    wave = 0.7 - 0.7 * np.clip((time - 100e-12) / 20e-12, 0, 1) + 0.7 * np.clip((time - 220e-12) / 10e-12, 0, 1)
    assert measure.rise_times(time, wave, 0.7) == pytest.approx([6e-12], abs=0.05e-12)


@pytest.mark.parametrize("start", [600e-12, 0.0])
def test_rise_times_fail_without_a_whole_edge(start):
    time, wave = ramps([10e-12], [100e-12])
    if start == 0.0:
        # a runt that turns back at 60% of vdd
        wave = np.minimum(wave, 0.42)
    with pytest.raises(MeasurementError):
        measure.rise_times(time, wave, 0.7, start=start)


def test_too_few_edges_fail():
    time, wave = square(1e8, stop=15e-9)
    with pytest.raises(MeasurementError):
        measure.frequency(time, wave, 0.35)


def test_empty_worst_fails():
    with pytest.raises(MeasurementError):
        measure.worst([])
    with pytest.raises(MeasurementError):
        measure.phase_errors([], [1.0])


def test_last_errors_picks_last_ten():
    reference = np.arange(30) * 4e-9
    lag = np.concatenate((np.full(20, 100e-12), np.full(10, 5e-12)))
    errors = measure.last_errors(reference, reference + lag)
    assert errors.size == 10
    assert measure.worst(errors) == pytest.approx(5e-12)


def test_last_errors_too_short_fails():
    with pytest.raises(MeasurementError):
        measure.last_errors(np.arange(5) * 4e-9, np.arange(5) * 4e-9)


def test_pump_charge_known_answer():
    time = np.linspace(0, 40e-9, 4001)
    current = np.where((time % 4e-9) < 30e-12, 27e-6, 0.0)
    charge = measure.pump_charge(time, current, 0.0, 40e-9)
    assert charge == pytest.approx(10 * 27e-6 * 30e-12, rel=0.05)


def clock_edges(frequency, start=0.0, stop=20e-9):
    return np.arange(start, stop, 1 / frequency)


def test_drift_known_answer():
    assert measure.drift_per_cycle(clock_edges(2.4e9), 2e-9, 10e-9, 9.6, 4e-9) == pytest.approx(0.0, abs=1e-16)
    slow = clock_edges(2.4e9 / 1.001)
    assert measure.drift_per_cycle(slow, 2e-9, 10e-9, 9.6, 4e-9) == pytest.approx(4e-12, rel=1e-6)
    fast = clock_edges(2.4e9 * 1.001)
    assert measure.drift_per_cycle(fast, 2e-9, 10e-9, 9.6, 4e-9) == pytest.approx(-4e-12 / 1.001, rel=1e-6)


def test_drift_catches_a_factor_of_two():
    drift = measure.drift_per_cycle(clock_edges(1.2e9), 2e-9, 10e-9, 9.6, 4e-9)
    assert drift == pytest.approx(4e-9)


@pytest.mark.parametrize("edges, start, stop", [
    (np.arange(0, 4e-9, 0.4167e-9), 2e-9, 4e-9),
    (np.array([0.0, 1e-9, 0.5e-9, 2e-9, 3e-9, 4e-9, 5e-9]), 0.0, 6e-9),
    (np.array([0.0, 1e-9, float("nan"), 3e-9, 4e-9, 5e-9, 6e-9]), 0.0, 6e-9),
    (np.arange(0, 20e-9, 0.4167e-9), 10e-9, 2e-9),
])
def test_drift_garbled_fails(edges, start, stop):
    with pytest.raises(MeasurementError):
        measure.drift_per_cycle(edges, start, stop, 9.6, 4e-9)


def bus(values, period=1e-9, vdd=0.7, bits=4):
    time = np.arange(0, len(values) * period, 1e-12)
    index = np.minimum((time // period).astype(int), len(values) - 1)
    waves = [np.where((np.array(values)[index] >> bit) & 1, vdd, 0.0) for bit in range(bits - 1, -1, -1)]
    return time, waves


def test_words_known_answer():
    time, waves = bus([9, 10, 9, 10, 6])
    assert list(measure.words(time, waves, [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9, 4.5e-9], 0.7)) == [9, 10, 9, 10, 6]


def test_words_bit_order():
    time, waves = bus([1, 8])
    assert list(measure.words(time, waves[::-1], [0.5e-9, 1.5e-9], 0.7)) == [8, 1]


def test_words_undecided_level_fails():
    time, waves = bus([9, 10])
    waves[0] = np.full(time.size, 0.35)
    with pytest.raises(MeasurementError):
        measure.words(time, waves, [0.5e-9], 0.7)
    with pytest.raises(MeasurementError):
        measure.words(time, bus([9])[1], [5e-9], 0.7)
    with pytest.raises(MeasurementError):
        measure.words(time, [], [0.5e-9], 0.7)


def divided(moduli, period=1 / 2.4e9, start=1e-9):
    """I clock edges and div rises for a divider that counts the given moduli."""
    clock = start + period * np.arange(int(np.sum(moduli)) + 20)
    launches = start + period * np.concatenate(([0], np.cumsum(moduli)))
    return clock, launches


def test_count_against_moduli_known_answer():
    moduli = [9, 10, 9, 10, 10, 9, 10, 9, 10, 10]
    clock, launches = divided(moduli)
    feedback = launches + 150e-12
    assert measure.count_against_moduli(clock, feedback[0], feedback[-1], moduli) == 0
    assert sum(moduli) == 96


def test_count_against_moduli_catches_an_extra_cycle():
    sent = [9, 10, 9, 10, 10, 9, 10, 9, 10, 10]
    counted = [9, 10, 9, 11, 10, 9, 10, 9, 10, 10]
    clock, launches = divided(counted)
    feedback = launches + 150e-12
    assert measure.count_against_moduli(clock, feedback[0], feedback[-1], sent) == 1
    assert measure.divider_miscounts(counted, sent) == 1
    assert measure.divider_miscounts(sent, counted) == 1


def test_count_against_moduli_of_a_clock_at_half_speed():
    moduli = [10] * 10
    clock = 1e-9 + np.arange(60) / 1.2e9
    assert measure.count_against_moduli(clock, 1e-9, 1e-9 + 100 / 2.4e9, moduli) == -50


def test_divider_miscounts_known_answer():
    assert measure.divider_miscounts([9, 10, 9, 10], [9, 10, 9, 10]) == 0
    assert measure.divider_miscounts([10, 9, 9, 10], [9, 10, 9, 10]) == 2


@pytest.mark.parametrize("clocks, moduli", [([9, 10], [9, 10, 9]), ([], [])])
def test_divider_miscounts_garbled_fails(clocks, moduli):
    with pytest.raises(MeasurementError):
        measure.divider_miscounts(clocks, moduli)


@pytest.mark.parametrize("moduli", [[], [9, float("nan")], [9, 0]])
def test_count_against_moduli_garbled_fails(moduli):
    with pytest.raises(MeasurementError):
        measure.count_against_moduli(np.arange(10) * 1e-9, 0.0, 5e-9, moduli)


ICP = 27e-6
OFFSET = 6e-12
LAG = np.array([40e-12, 38e-12, 36e-12, 35e-12, 34e-12])
LEAD = -np.array([46e-12, 44e-12, 42e-12, 40e-12, 39e-12])


def expected(errors):
    return ICP * float(np.sum(errors - OFFSET))


def test_correction_known_answer():
    assert measure.correction(expected(LAG), LAG, ICP, OFFSET, 0.25) == 1
    assert measure.correction(1.2 * expected(LAG), LAG, ICP, OFFSET, 0.25) == 1
    assert measure.correction(expected(LEAD), LEAD, ICP, OFFSET, 0.25) == 1


def test_correction_catches_sign_and_factor_of_two():
    assert measure.correction(-expected(LAG), LAG, ICP, OFFSET, 0.25) == -1
    assert measure.correction(-expected(LEAD), LEAD, ICP, OFFSET, 0.25) == -1
    assert measure.correction(0.5 * expected(LAG), LAG, ICP, OFFSET, 0.25) == 0
    assert measure.correction(2 * expected(LEAD), LEAD, ICP, OFFSET, 0.25) == 0


def test_correction_counts_the_offset():
    # 6 ps of lag is the locked state, so it asks for no charge
    assert measure.correction(ICP * 5 * 10e-12, LAG, ICP, OFFSET, 0.25) == 0
    with pytest.raises(MeasurementError):
        measure.correction(1e-15, np.full(5, OFFSET), ICP, OFFSET, 0.25)


@pytest.mark.parametrize("order", [(LAG, LEAD), (LEAD, LAG)])
def test_two_sided_correction_both_orders(order):
    windows = [(expected(e), e) for e in order]
    assert measure.two_sided_correction(windows, ICP, OFFSET, 0.25) == 1


@pytest.mark.parametrize("bad", [0, 1])
def test_two_sided_correction_one_wrong_side(bad):
    windows = [(expected(e), e) for e in (LAG, LEAD)]
    charge, errors = windows[bad]
    windows[bad] = (-charge, errors)
    assert measure.two_sided_correction(windows, ICP, OFFSET, 0.25) == -1
    windows[bad] = (0.3 * charge, errors)
    assert measure.two_sided_correction(windows, ICP, OFFSET, 0.25) == 0


def test_two_sided_correction_needs_both_sides():
    windows = [(expected(LAG), LAG), (expected(LAG), LAG)]
    assert measure.two_sided_correction(windows, ICP, OFFSET, 0.25) == 0
    # a pump with no down side answers a lead with nothing
    windows = [(expected(LAG), LAG), (0.0, LEAD)]
    assert measure.two_sided_correction(windows, ICP, OFFSET, 0.25) == 0


@pytest.mark.parametrize("windows, current, tolerance", [
    ([(1e-15, LAG)], ICP, 0.25),
    ([(float("nan"), LAG), (expected(LEAD), LEAD)], ICP, 0.25),
    ([(expected(LAG), []), (expected(LEAD), LEAD)], ICP, 0.25),
    ([(expected(LAG), LAG), (expected(LEAD), LEAD)], 0.0, 0.25),
    ([(expected(LAG), LAG), (expected(LEAD), LEAD)], ICP, 1.5),
])
def test_two_sided_correction_garbled_fails(windows, current, tolerance):
    with pytest.raises(MeasurementError):
        measure.two_sided_correction(windows, current, OFFSET, tolerance)


def test_step_error_known_answer():
    measured = np.array([70e-12, 50e-12, 30e-12, 10e-12])
    predicted = np.array([70e-12, 55e-12, 28e-12, 10e-12])
    assert measure.step_error_pct(measured, predicted, 70e-12) == pytest.approx(100 * 5 / 70)
    assert measure.step_error_pct(predicted, measured, -70e-12) == pytest.approx(100 * 5 / 70)
    assert measure.step_error_pct(measured, 2 * measured, 70e-12) == pytest.approx(100.0)


def test_step_error_picks_the_worst_cycle_in_either_order():
    measured = np.zeros(4)
    assert measure.step_error_pct(measured, np.array([0, 3e-12, -7e-12, 0]), 70e-12) == pytest.approx(10.0)
    assert measure.step_error_pct(measured, np.array([0, -7e-12, 3e-12, 0]), 70e-12) == pytest.approx(10.0)


@pytest.mark.parametrize("measured, predicted, step", [
    (np.zeros(4), np.zeros(3), 70e-12),
    (np.zeros(4), np.array([0, float("nan"), 0, 0]), 70e-12),
    (np.zeros(4), np.zeros(4), 0.0),
    (np.zeros(1), np.zeros(1), 70e-12),
])
def test_step_error_garbled_fails(measured, predicted, step):
    with pytest.raises(MeasurementError):
        measure.step_error_pct(measured, predicted, step)
