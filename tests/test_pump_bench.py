import numpy as np
import pytest

from benches import pump
from benches.measure import MeasurementError
from benches.spice import Corner


def corner(vdd=0.7, rscale=1.0):
    return Corner("tt", "tt", vdd, 25, rscale, 1.0, 1.5e-16, None, None, None)


def pulse(time, start, stop, vdd=0.7, slope=10e-12):
    rise = np.clip((time - start) / slope + 0.5, 0, 1)
    fall = np.clip((time - stop) / slope + 0.5, 0, 1)
    return vdd * (rise - fall)


def test_nominal_current_follows_trim_and_scaling():
    assert pump.nominal_current(corner(), 0) == pytest.approx(16e-6)
    assert pump.nominal_current(corner(), 7) == pytest.approx(43.87e-6, rel=1e-3)
    assert pump.nominal_current(corner(0.665, 1.2), 0) == pytest.approx(16e-6 * 0.95 / 1.2)
    with pytest.raises(ValueError):
        pump.nominal_current(corner(), 8)


def test_net_charge_of_a_known_pulse():
    time = np.linspace(0, 4e-9, 4001)
    current = np.where((time >= 1e-9) & (time < 1.02e-9), 25e-6, 0.0)
    charge = pump.net_charges(time, current, [1e-9], 0.5e-9, 2e-9)
    assert charge[0] == pytest.approx(25e-6 * 20e-12, rel=0.06)
    assert pump.net_charges(time, -current, [1e-9], 0.5e-9, 2e-9)[0] < 0


def test_net_charge_window_outside_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        pump.net_charges(time, np.zeros(11), [0.9e-9], 0.1e-9, 0.5e-9)


def test_overlap_width_takes_the_common_part():
    time = np.linspace(0, 2e-9, 20001)
    up = pulse(time, 1.00e-9, 1.10e-9)
    dn = pulse(time, 1.03e-9, 1.08e-9)
    width = pump.overlap_widths(time, up, dn, 0.35, [1e-9], 0.5e-9)
    assert width[0] == pytest.approx(50e-12, abs=0.5e-12)
    swapped = pump.overlap_widths(time, dn, up, 0.35, [1e-9], 0.5e-9)
    assert swapped[0] == pytest.approx(50e-12, abs=0.5e-12)


def test_overlap_width_without_a_pulse_fails():
    time = np.linspace(0, 2e-9, 2001)
    with pytest.raises(MeasurementError):
        pump.overlap_widths(time, pulse(time, 1e-9, 1.1e-9), np.zeros_like(time), 0.35, [1e-9], 0.5e-9)


def test_levels_read_and_refuse_mid_rail():
    time = np.linspace(0, 1e-9, 101)
    wave = np.where(time < 0.5e-9, 0.0, 0.7)
    assert list(pump.levels_at(time, wave, [0.2e-9, 0.8e-9], 0.7)) == [0, 1]
    with pytest.raises(MeasurementError):
        pump.levels_at(time, np.full_like(time, 0.35), [0.5e-9], 0.7)


def test_dead_zone_ratio_known_answers():
    errors = np.array([-30, -20, -10, -5, 0, 5, 10, 20, 30])
    linear = 25e-6 * errors * 1e-12
    assert pump.dead_zone_ratio(errors, linear) == pytest.approx(1.0)
    dead = np.where(np.abs(errors) <= 10, 0.0, linear)
    assert pump.dead_zone_ratio(errors, dead) < 0.1
    assert pump.dead_zone_ratio(errors, -linear) == pytest.approx(1.0)


def test_dead_zone_ratio_garbled_input_fails():
    with pytest.raises(MeasurementError):
        pump.dead_zone_ratio([0, 5, 10], [0, 1e-16])
    with pytest.raises(MeasurementError):
        pump.dead_zone_ratio([-30, -20, 20, 30], [1, 2, 3, float("nan")])


def test_current_errors_pick_the_worst_in_either_order():
    c = corner()
    nominal = pump.nominal_current(c, 3)
    table = {3: {"vctrl": np.array([0.2, 0.5]), "up": nominal * np.array([1.00, 1.04]), "dn": nominal * np.array([0.98, 1.00])}}
    mismatch, departure = pump.current_errors(c, table)
    assert mismatch == pytest.approx(0.04 / 1.02, rel=1e-3)
    assert departure == pytest.approx(0.04, rel=1e-3)
    swapped = {3: {"vctrl": table[3]["vctrl"][::-1], "up": table[3]["dn"][::-1], "dn": table[3]["up"][::-1]}}
    mismatch, departure = pump.current_errors(c, swapped)
    assert mismatch == pytest.approx(0.04 / 1.02, rel=1e-3)
    assert departure == pytest.approx(0.04, rel=1e-3)


def test_current_errors_garbled_table_fails():
    with pytest.raises(MeasurementError):
        pump.current_errors(corner(), {3: {"vctrl": np.array([0.2]), "up": np.array([]), "dn": np.array([])}})
    with pytest.raises(MeasurementError):
        pump.current_errors(corner(), {3: {"vctrl": np.array([0.2, 0.3]), "up": np.array([1e-5, 1e-5]), "dn": np.array([1e-5])}})


def test_fb_edges_sign():
    ref, fb = pump.fb_edges([0, 20, -20])
    assert np.allclose(fb - ref, [0, 20e-12, -20e-12])
    assert np.allclose(np.diff(ref), pump.PERIOD)
