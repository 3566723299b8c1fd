import numpy as np
import pytest
from scipy.linalg import expm

from model import loop
from model.parameters import LoopParameters, plan_values


def sampled_gain_by_matrix(p, frequency):
    matrix = np.array(
        [
            [0.0, -p.k_f, 0.0],
            [0.0, -1 / (p.r * p.c2), 1 / (p.r * p.c2)],
            [0.0, 1 / (p.r * p.c1), -1 / (p.r * p.c1)],
        ]
    )
    step = expm(matrix * p.period)
    kick = np.array([0.0, 1 / p.c2, 0.0])
    z = np.exp(2j * np.pi * frequency * p.period)
    return -p.icp * np.linalg.solve(z * np.eye(3) - step, step @ kick)[0]


def test_plan_values_give_the_planned_loop():
    p = plan_values()
    assert loop.crossover_hz(p) == pytest.approx(1.7e6, rel=0.03)
    assert loop.closed_loop_bandwidth_hz(p) == pytest.approx(2.45e6, rel=0.03)
    assert 62 <= loop.phase_margin_deg(p) <= 65.5


@pytest.mark.parametrize("gain", [0.87, 1.13])
@pytest.mark.parametrize("scale", [0.8, 1.2])
def test_spread_of_gain_and_capacitors_stays_inside_the_review_range(gain, scale):
    p = plan_values(icp=27e-6 * gain, c1=90e-12 * scale, c2=4.5e-12 * scale)
    assert 2.1e6 <= loop.closed_loop_bandwidth_hz(p) <= 2.8e6
    assert 62 <= loop.phase_margin_deg(p) <= 65.5


def test_crossover_follows_the_pump_current():
    nominal = loop.crossover_hz(plan_values())
    doubled = loop.crossover_hz(plan_values(icp=54e-6))
    assert 1.8 < doubled / nominal < 2.0
    assert abs(loop.open_loop_gain(plan_values(), nominal)) == pytest.approx(1, abs=1e-6)


def test_crossover_near_the_resistor_formula():
    p = plan_values()
    formula = p.icp * p.r * p.k_f * p.f_ref / (2 * np.pi) * p.c1 / (p.c1 + p.c2)
    assert loop.crossover_hz(p) == pytest.approx(formula, rel=0.03)


@pytest.mark.parametrize("frequency", [1e4, 3e5, 1.7e6, 9e6, 40e6, 100e6])
def test_sampled_gain_matches_the_state_matrix(frequency):
    p = plan_values()
    assert loop.open_loop_gain(p, frequency) == pytest.approx(sampled_gain_by_matrix(p, frequency), rel=1e-9)


@pytest.mark.parametrize("frequency", [1e4, 1e5, 1e6, 5e6, 25e6])
def test_sampled_gain_near_the_averaged_gain_below_a_tenth_of_the_reference(frequency):
    p = plan_values()
    ratio = loop.open_loop_gain(p, frequency) / loop.continuous_loop_gain(p, frequency)
    assert abs(ratio) == pytest.approx(1, abs=0.04)
    assert abs(np.degrees(np.angle(ratio))) < 1


def test_loop_gain_is_a_double_integrator_at_low_frequency():
    p = plan_values()
    assert loop.open_loop_gain(p, 1e4).real < -1e3
    assert abs(np.degrees(np.angle(loop.open_loop_gain(p, 1e4)))) > 170
    assert abs(loop.open_loop_gain(p, 1e4) / loop.open_loop_gain(p, 2e4)) == pytest.approx(4, rel=0.05)


def test_larger_c2_lowers_the_margin_and_smaller_raises_it():
    small = loop.phase_margin_deg(plan_values(c2=2.25e-12))
    nominal = loop.phase_margin_deg(plan_values())
    large = loop.phase_margin_deg(plan_values(c2=45e-12))
    assert small > nominal > large
    assert large < 50


def averaged_matrix(p):
    return np.array(
        [
            [0.0, -p.k_f, 0.0],
            [p.icp / (p.c2 * p.period), -1 / (p.r * p.c2), 1 / (p.r * p.c2)],
            [0.0, 1 / (p.r * p.c1), -1 / (p.r * p.c1)],
        ]
    )


def test_linear_step_matches_the_averaged_state_matrix():
    p = plan_values()
    matrix = averaged_matrix(p)
    cycles = 150
    reference = np.array([(expm(matrix * k * p.period) @ [120e-12, 0, 0])[0] for k in range(cycles)])
    response = loop.linear_step_response(p, 120e-12, cycles)
    assert np.max(np.abs(response - reference)) < 0.2e-12


def test_linear_step_settles_to_the_static_offset():
    p = plan_values(pump_offset=6e-12)
    response = loop.linear_step_response(p, 120e-12, 1500)
    assert response[0] == pytest.approx(120e-12)
    assert response[-1] == pytest.approx(6e-12, abs=0.2e-12)


@pytest.mark.parametrize("name, value", [("icp", -27e-6), ("c2", 0.0), ("k_f", float("nan")), ("r", float("inf"))])
def test_parameters_refuse_a_garbled_value(name, value):
    with pytest.raises(ValueError):
        plan_values(**{name: value})


def test_parameters_need_every_measured_value():
    with pytest.raises(TypeError):
        LoopParameters(ratio=9.6, k_f=0.4, icp=27e-6, r=4e3, c1=90e-12, c2=4.5e-12)


def first_zero_crossing(errors, period):
    index = np.nonzero(errors < 0)[0][0]
    before, after = errors[index - 1], errors[index]
    return (index - 1 + before / (before - after)) * period


def test_small_step_matches_the_sampled_linear_loop():
    p = plan_values()
    event = loop.step_response(p, 1e-12, 400)
    sampled = loop.sampled_step_response(p, 1e-12, 400)
    assert np.max(np.abs(event - sampled)) < 1e-3 * 1e-12


def test_small_step_matches_the_inverse_transform_of_the_averaged_loop():
    p = plan_values()
    event = loop.step_response(p, 1e-12, 400)
    averaged = loop.linear_step_response(p, 1e-12, 400)
    assert np.max(np.abs(event - averaged)) < 0.025 * 1e-12


def test_step_of_120_ps_at_the_plan_values():
    p = plan_values()
    errors = loop.step_response(p, 120e-12, 400)
    assert errors[0] == pytest.approx(120e-12, abs=1e-18)
    assert 160e-9 < first_zero_crossing(errors, p.period) < 185e-9
    assert 0.14 < -errors.min() / 120e-12 < 0.19
    assert abs(errors[-1]) < 1e-12


def test_step_response_crosses_sooner_with_twice_the_pump_current():
    nominal = first_zero_crossing(loop.step_response(plan_values(), 120e-12, 400), 4e-9)
    doubled = first_zero_crossing(loop.step_response(plan_values(icp=54e-6), 120e-12, 400), 4e-9)
    assert doubled < 0.75 * nominal


def test_lead_and_lag_steps_mirror():
    p = plan_values()
    lag = loop.step_response(p, 60e-12, 300)
    lead = loop.step_response(p, -60e-12, 300)
    assert lead[0] == pytest.approx(-60e-12)
    assert np.max(np.abs(lag + lead)) < 0.01 * 60e-12


def test_step_settles_to_the_static_offset():
    p = plan_values(pump_offset=6e-12)
    errors = loop.step_response(p, 120e-12, 1500)
    assert errors[0] == pytest.approx(120e-12, abs=1e-18)
    assert errors[-1] == pytest.approx(6e-12, abs=0.05e-12)
    assert errors.min() < 6e-12 - 0.1 * 114e-12


def test_locked_loop_stays_at_the_offset():
    p = plan_values(pump_offset=-4e-12)
    errors = loop.step_response(p, -4e-12, 50)
    assert np.max(np.abs(errors + 4e-12)) < 1e-18
