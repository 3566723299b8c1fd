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


def test_count_error_known_answer():
    reference = np.arange(12) * 4e-9 + 1e-12
    clock = np.arange(0, 12 * 9.6 + 1) / 2.4e9
    assert measure.count_error(clock, reference, 9.6) == pytest.approx(0.0, abs=1e-9)
    half = np.arange(0, 12 * 4.8 + 1) / 1.2e9
    assert measure.count_error(half, reference, 9.6) == pytest.approx(-48.0, abs=1e-9)


def test_pump_charge_and_sign():
    time = np.linspace(0, 40e-9, 4001)
    current = np.where((time % 4e-9) < 30e-12, 27e-6, 0.0)
    charge = measure.pump_charge(time, current, 0.0, 40e-9)
    assert charge == pytest.approx(10 * 27e-6 * 30e-12, rel=0.05)
    assert measure.correction_sign(charge, 30e-12, 1e-15) == 1
    assert measure.correction_sign(-charge, 30e-12, 1e-15) == -1
    assert measure.correction_sign(charge, -30e-12, 1e-15) == -1
    assert measure.correction_sign(1e-17, 30e-12, 1e-15) == 0


def test_correction_sign_garbled_fails():
    with pytest.raises(MeasurementError):
        measure.correction_sign(float("nan"), 30e-12, 1e-15)
    with pytest.raises(MeasurementError):
        measure.correction_sign(1e-15, 0.0, 1e-15)
