import json

import numpy as np
import pytest

from model import loop
from model.parameters import plan_values
from model.plant import Plant, PlantParameters, TuningCurve

F_REF = 250e6


def plant_values(**changes):
    values = dict(
        vdd=0.7,
        v_low=0.2,
        v_mid=0.35,
        v_high=0.5,
        band_frequency=[2.6e9 * 0.97**band for band in range(32)],
        band_shape=[[0.4]] * 32,
        shape_low=0.2,
        shape_high=0.5,
        icp=[16e-6 * 1.155**code for code in range(8)],
        r=4e3,
        c1=90e-12,
        c2=4.5e-12,
        dtc_lsb=1.8e-12,
        dtc_coarse_step=115e-12,
        dtc_code0_delay=150e-12,
        dtc_last_delay=300e-12,
        dtc_output_to_last=150e-12,
        early_delay=100e-12,
        force_resistance=1.0,
        mmd_delay=80e-12,
    )
    values.update(changes)
    return PlantParameters(**values)


def test_forced_taps_set_the_div_period():
    plant = Plant(plant_values())
    plant.band = 3
    f_mid = 2.6e9 * 0.97**3
    for force, v in [(1, 0.2), (2, 0.35), (3, 0.5)]:
        plant.force = force
        # vctrl follows the integrating node through R C2, 18 ns
        for _ in range(40):
            first = plant.next_div_edge(9)
            plant.compare(first, first)
        second = plant.next_div_edge(9)
        plant.compare(second, second)
        assert second - first == pytest.approx(9 / (f_mid * (1 + 0.4 * (v - 0.35))), rel=1e-6)
        assert plant.vctrl == pytest.approx(v, abs=1e-4)


def test_first_div_edge_counts_from_reset_and_adds_the_divider_delay():
    plant = Plant(plant_values())
    plant.force = 2
    assert plant.next_div_edge(7) == pytest.approx(7 / 2.6e9 + 80e-12, rel=1e-12)


def test_dtc_delay_splits_coarse_and_fine():
    plant = Plant(plant_values())
    assert plant.feedback_edge(1e-6, 0) == pytest.approx(1e-6 + 150e-12)
    assert plant.feedback_edge(0.0, 64) == pytest.approx(150e-12 + 115e-12)
    assert plant.feedback_edge(0.0, 3 * 64 + 5) == pytest.approx(150e-12 + 3 * 115e-12 + 5 * 1.8e-12)
    assert plant.last_edge(1e-6, 0) == pytest.approx(1e-6 + 300e-12)
    with pytest.raises(ValueError):
        plant.feedback_edge(0.0, 1024)


def test_lag_raises_vctrl_and_lead_lowers_it():
    late = Plant(plant_values())
    late.compare(10e-9, 10e-9 + 40e-12)
    early = Plant(plant_values())
    early.compare(10e-9, 10e-9 - 40e-12)
    charge = 16e-6 * 40e-12
    assert late.vctrl - 0.35 == pytest.approx(charge / 4.5e-12, rel=0.05)
    assert early.vctrl - 0.35 == pytest.approx(-charge / 4.5e-12, rel=0.05)


def test_pump_current_follows_the_trim_code():
    rises = []
    for code in (0, 7):
        plant = Plant(plant_values())
        plant.icp_code = code
        plant.compare(10e-9, 10e-9 + 40e-12)
        rises.append(plant.vctrl - 0.35)
    assert rises[1] / rises[0] == pytest.approx(1.155**7, rel=1e-3)


def test_forced_plant_ignores_the_pump():
    plant = Plant(plant_values())
    plant.force = 2
    plant.compare(10e-9, 10e-9 + 40e-12)
    assert plant.vctrl == 0.35


@pytest.mark.parametrize(
    "error, trim, expected",
    [(10e-12, 0, (1, 1)), (-10e-12, 0, (0, 1)), (60e-12, 0, (1, 0)), (-60e-12, 0, (0, 0)), (10e-12, 12, (0, 1))],
)
def test_flags(error, trim, expected):
    plant = Plant(plant_values(early_offset=2e-12))
    plant.early_trim = trim
    assert plant.compare(10e-9, 10e-9 + error) == expected


def test_static_offset_sets_the_locked_error():
    plant = Plant(plant_values(pump_offset=6e-12))
    plant.compare(10e-9, 10e-9 + 6e-12)
    assert plant.vctrl == pytest.approx(0.35, abs=1e-12)


def lock_run(plant, modulus, cycles, lag):
    t_div = plant.next_div_edge(modulus)
    t_fb = plant.feedback_edge(t_div, 0)
    first = t_fb - lag
    errors = []
    for k in range(cycles):
        t_ref = first + k / F_REF
        errors.append(t_fb - t_ref)
        plant.compare(t_ref, t_fb)
        t_fb = plant.feedback_edge(plant.next_div_edge(modulus), 0)
    return np.array(errors)


def test_plant_step_matches_the_event_loop():
    values = plant_values(pump_offset=5e-12)
    values.band_frequency[4] = 9 * F_REF
    plant = Plant(values)
    plant.band = 4
    plant.icp_code = 4
    errors = lock_run(plant, 9, 300, 120e-12)
    p = plan_values(icp=16e-6 * 1.155**4, pump_offset=5e-12, mmd_delay=80e-12, dtc_code0_delay=150e-12)
    expected = loop.step_response(p, 120e-12, 300)
    assert np.max(np.abs(errors - expected)) < 1e-16


def test_plant_pulls_in_from_a_frequency_offset():
    values = plant_values()
    values.band_frequency[4] = 9 * F_REF * 1.002
    plant = Plant(values)
    plant.band = 4
    plant.icp_code = 4
    errors = lock_run(plant, 9, 3000, 0.0)
    assert abs(errors[-1]) < 0.05e-12
    assert plant.vctrl == pytest.approx(0.35 - 0.002 / 1.002 / 0.4, abs=1e-4)


def test_parameters_round_trip_through_json(tmp_path):
    values = plant_values(pump_offset=4e-12)
    path = tmp_path / "plant.json"
    values.save(path)
    assert PlantParameters.load(path) == values


def test_parameters_refuse_a_short_band_table(tmp_path):
    path = tmp_path / "plant.json"
    plant_values().save(path)
    data = json.loads(path.read_text())
    data["band_shape"] = data["band_shape"][:31]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        PlantParameters.load(path)


def test_parameters_refuse_a_missing_field(tmp_path):
    path = tmp_path / "plant.json"
    plant_values().save(path)
    data = json.loads(path.read_text())
    del data["mmd_delay"]
    path.write_text(json.dumps(data))
    with pytest.raises(TypeError):
        PlantParameters.load(path)


def test_parameters_refuse_taps_out_of_order():
    with pytest.raises(ValueError):
        plant_values(v_low=0.4)


def test_last_trails_a_late_code_and_early_follows_feedback():
    plant = Plant(plant_values())
    late = 15 * 64 + 63
    assert plant.last_edge(0.0, late) == pytest.approx(150e-12 + 15 * 115e-12 + 63 * 1.8e-12 + 150e-12)
    assert plant.last_edge(0.0, 0) == pytest.approx(300e-12)
    assert Plant(plant_values(dtc_last_delay=350e-12)).last_edge(0.0, 0) == pytest.approx(350e-12)
    assert plant.early_ready(2e-9) == pytest.approx(2.1e-9)


def driven_filter(r, c1, c2, source, tap, v, vint, duration):
    from scipy.integrate import solve_ivp

    def slope(t, x):
        return [(x[1] - x[0]) / r / c2, ((x[0] - x[1]) / r + (tap - x[1]) / source) / c1, x[0]]

    end = solve_ivp(slope, (0, duration), [v, vint, 0.0], method="Radau", rtol=1e-10, atol=1e-14).y[:, -1]
    return end


@pytest.mark.parametrize("source", [3.74e3, 300.0])
def test_forced_tap_settles_through_the_source_resistance(source):
    from model.filter import advance_forced

    for duration in (50e-9, 700e-9, 3e-6):
        v, vint, integral = advance_forced(4e3, 90e-12, 4.5e-12, source, 0.3, 0.35, 0.35, duration)
        expected = driven_filter(4e3, 90e-12, 4.5e-12, source, 0.3, 0.35, 0.35, duration)
        assert v == pytest.approx(expected[0], abs=1e-7)
        assert vint == pytest.approx(expected[1], abs=1e-7)
        assert integral == pytest.approx(expected[2], rel=1e-6)
    # with C2 far below C1 the integrating node relaxes as source C1
    _, vint, _ = advance_forced(4e3, 90e-12, 1e-15, source, 0.3, 0.35, 0.35, source * 90e-12)
    assert (vint - 0.3) / 0.05 == pytest.approx(np.exp(-1), abs=0.01)


def test_forced_count_lags_the_tap_by_the_source_resistance():
    fast = Plant(plant_values(force_resistance=1.0))
    slow = Plant(plant_values(force_resistance=3.74e3))
    for plant in (fast, slow):
        plant.band = 3
        plant.force = 1
        plant.next_div_edge(9)
    # the slow path holds vctrl above the low tap, so its ring runs faster
    assert slow.next_div_edge(9) < fast.next_div_edge(9)


# the shape of the ring at tt over (vctrl - 0.35 V)^1 to ^6, from the logic bench's plant
BENT = [0.7471, -0.816, -18.2534, 81.7551, 279.9238, -1966.7948]


def test_tuning_curve_known_answers():
    curve = TuningCurve(plant_values(band_shape=[[0.4, 1.0]] * 32), 1)
    f_mid = 2.6e9 * 0.97
    assert curve.frequency(0.45) == pytest.approx(f_mid * (1 + 0.04 + 0.01))
    assert curve.k_f(0.45) == pytest.approx((0.4 + 2.0 * 0.1) / 1.05)
    assert curve.vctrl(f_mid * 1.05) == pytest.approx(0.45, abs=1e-12)
    assert curve.vctrl(f_mid * 9) is None
    # beyond its span the band runs on as a line with its end slope
    assert curve.frequency(0.6) == pytest.approx(f_mid * (1 + 0.06 + 0.0225) + f_mid * (0.4 + 0.3) * 0.1)
    assert curve.frequency(0.1) == pytest.approx(f_mid * (1 - 0.06 + 0.0225) - f_mid * (0.4 - 0.3) * 0.1)


def bent_reference(values, band, force, current, v, vint, duration):
    from scipy.integrate import solve_ivp

    curve = TuningCurve(values, band)
    tap = {1: values.v_low, 2: values.v_mid, 3: values.v_high}.get(force)

    def slope(t, x):
        into = (tap - x[1]) / values.force_resistance if force else 0.0
        return [(x[1] - x[0]) / values.r / values.c2 + (0.0 if force else current / values.c2),
                ((x[0] - x[1]) / values.r + into) / values.c1, curve.frequency(x[0])]

    return solve_ivp(slope, (0, duration), [v, vint, 0.0], method="DOP853", rtol=1e-13, atol=1e-16).y[:, -1]


@pytest.mark.parametrize(
    "force, current, v, vint, duration",
    [(0, 0.0, 0.36, 0.34, 4e-9), (0, 30e-6, 0.36, 0.34, 3e-9), (0, -27e-6, 0.48, 0.45, 10e-9), (1, 0.0, 0.42, 0.38, 5e-9),
     (3, 0.0, 0.25, 0.3, 300e-9)],
)
def test_bent_band_phase_follows_an_ode_solution(force, current, v, vint, duration):
    values = plant_values(band_shape=[BENT] * 32, force_resistance=300.0)
    plant = Plant(values)
    plant.band = 3
    plant.force = force
    plant.v, plant.vint = v, vint
    end_v, end_vint, phase = plant._evolve(current, duration)
    expected = bent_reference(values, 3, force, current, v, vint, duration)
    assert end_v == pytest.approx(expected[0], abs=1e-12)
    assert phase == pytest.approx(expected[2], abs=5e-12)


def test_bent_band_counts_at_a_forced_tap():
    values = plant_values(band_shape=[BENT] * 32, force_resistance=300.0)
    plant = Plant(values)
    plant.band = 5
    plant.force = 3
    for _ in range(400):
        edge = plant.next_div_edge(8)
        plant.compare(edge, edge)
    first = plant.next_div_edge(8)
    plant.compare(first, first)
    second = plant.next_div_edge(8)
    assert second - first == pytest.approx(8 / TuningCurve(values, 5).frequency(0.5), rel=1e-9)


@pytest.mark.parametrize(
    "changes",
    [{"band_shape": [[-0.4]] * 32}, {"band_shape": [[0.4, -4.0]] * 32}, {"band_shape": [[]] * 32},
     {"band_shape": [[0.4] * 9] * 32}, {"band_shape": [[float("nan")]] * 32}, {"shape_low": 0.4},
     {"shape_high": 0.8}],
)
def test_parameters_refuse_a_band_that_does_not_rise(changes):
    with pytest.raises(ValueError):
        plant_values(**changes)
