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
    assert pump.nominal_current(corner(), 0) == pytest.approx(8.73e-6)
    assert pump.nominal_current(corner(), 7) == pytest.approx(23.94e-6, rel=1e-3)
    assert pump.nominal_current(corner(0.665, 1.2), 0) == pytest.approx(8.73e-6 * 0.95 / 1.2)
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


def fake_table(up, dn):
    def cp_currents(c, code=None, vctrl_values=(0.2,), name="cp_currents"):
        codes = list(pump.CODES) if code is None else [code]
        return {k: {"vctrl": np.array(vctrl_values), "up": np.array([up(k)]), "dn": np.array([dn(k)])} for k in codes}
    return cp_currents


def test_measured_current_is_the_mean_of_up_and_dn(monkeypatch):
    monkeypatch.setattr(pump, "cp_currents", fake_table(lambda k: 22e-6, lambda k: 20e-6))
    assert pump.measured_current(corner(), 3, 0.35) == pytest.approx(21e-6)
    monkeypatch.setattr(pump, "cp_currents", fake_table(lambda k: 20e-6, lambda k: 22e-6))
    assert pump.measured_current(corner(), 3, 0.35) == pytest.approx(21e-6)


def test_trim_currents_in_code_order(monkeypatch):
    monkeypatch.setattr(pump, "cp_currents", fake_table(lambda k: 10e-6 * 1.155**k, lambda k: 12e-6 * 1.155**k))
    currents = pump.trim_currents(corner(), 0.35)
    assert len(currents) == 8
    assert currents[0] == pytest.approx(11e-6)
    assert currents[7] == pytest.approx(11e-6 * 1.155**7)


def test_a_dead_or_reversed_pump_side_fails(monkeypatch):
    monkeypatch.setattr(pump, "cp_currents", fake_table(lambda k: 20e-6, lambda k: 0.0))
    with pytest.raises(MeasurementError):
        pump.measured_current(corner(), 3, 0.35)
    monkeypatch.setattr(pump, "cp_currents", fake_table(lambda k: -20e-6, lambda k: 20e-6))
    with pytest.raises(MeasurementError):
        pump.trim_currents(corner(), 0.35)
    monkeypatch.setattr(pump, "cp_currents", fake_table(lambda k: float("nan"), lambda k: 20e-6))
    with pytest.raises(MeasurementError):
        pump.measured_current(corner(), 3, 0.35)


def test_trim_code_follows_k_f():
    assert pump.trim_code(pump.TRIM_CENTRE_KF) == 4
    assert pump.trim_code(pump.TRIM_CENTRE_KF * 1.155**1.5) == 2
    assert pump.trim_code(pump.TRIM_CENTRE_KF / 1.155**1.5) == 5
    assert pump.trim_code(pump.TRIM_CENTRE_KF * 2) == 0
    assert pump.trim_code(pump.TRIM_CENTRE_KF / 2) == 7
    with pytest.raises(MeasurementError):
        pump.trim_code(0.0)
    with pytest.raises(MeasurementError):
        pump.trim_code(float("nan"))


def test_trim_code_sets_the_design_crossover():
    # I_cp R k_f f_ref / 2 pi at 1.7 MHz from the trim's own current at the chosen code
    for k_f in (0.6, 0.7, 0.8, 0.9):
        code = pump.trim_code(k_f)
        crossover = pump.nominal_current(corner(), code) * 4e3 * k_f * 250e6 / (2 * np.pi)
        assert crossover == pytest.approx(1.7e6, rel=0.08)


def test_zero_charge_error_known_answers():
    errors = np.array([-30e-12, 30e-12])
    charges = 20e-6 * (errors - 6e-12)
    assert pump.zero_charge_error(errors, charges) == pytest.approx(6e-12)
    assert pump.zero_charge_error(errors[::-1], charges[::-1]) == pytest.approx(6e-12)
    assert pump.zero_charge_error(errors, 20e-6 * (errors + 12e-12)) == pytest.approx(-12e-12)


def test_zero_charge_error_garbled_input_fails():
    with pytest.raises(MeasurementError):
        pump.zero_charge_error([1e-11], [1e-16])
    with pytest.raises(MeasurementError):
        pump.zero_charge_error([-3e-11, 3e-11], [1e-16, float("nan")])
    with pytest.raises(MeasurementError):
        pump.zero_charge_error([-3e-11, 3e-11], [1e-16, -1e-16])


def test_seeded_header_holds_one_seed_line(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1\n.temp 25\n")
    c = Corner("tt", "tt", 0.7, 25, 1.0, 1.0, 1.5e-16, header, None, tmp_path)
    seeded = pump.seeded(c, 7, "seed_7")
    text = seeded.header.read_text()
    assert text.count(".option seed=") == 1 and ".option seed=7" in text and ".temp 25" in text
    assert seeded.seed == 7 and header.read_text().count(".option seed=1") == 1
    with pytest.raises(ValueError):
        pump.seeded(c, 0, "seed_0")


def test_static_offsets_keep_the_seed_order(monkeypatch):
    listed = []

    def rest_listing(c, code, vctrl, feedback, lead):
        listed.append((feedback, lead))
        return {"vctrl": 0.35}

    def static_offset(c, seed, code, vctrl, sigvt, start, feedback, lead):
        return seed * 1e-12 if (start, feedback, lead) == ({"vctrl": 0.35}, ("Xdtc",), 2e-10) else float("nan")

    monkeypatch.setattr(pump, "rest_listing", rest_listing)
    monkeypatch.setattr(pump, "static_offset", static_offset)
    found = pump.static_offsets(corner(), [3, 1, 2], feedback=("Xdtc",), lead=2e-10)
    assert found == pytest.approx([3e-12, 1e-12, 2e-12])
    assert listed == [(("Xdtc",), 2e-10)]
    with pytest.raises(ValueError):
        pump.static_offsets(corner(), [])


def test_pin_errors_pair_each_comparison():
    reference = [0.4e-9, 0.9e-9]
    assert pump.pin_errors(reference, [0.37e-9, 0.935e-9], 0.25e-9) == pytest.approx([-30e-12, 35e-12])
    assert pump.pin_errors(reference[::-1], [0.935e-9, 0.37e-9], 0.25e-9) == pytest.approx([-30e-12, 35e-12])
    # feedback that leads gives a negative error, a lag a positive one
    assert pump.pin_errors([1e-9], [1.01e-9], 0.25e-9)[0] > 0 > pump.pin_errors([1e-9], [0.99e-9], 0.25e-9)[0]


@pytest.mark.parametrize("reference, feedback", [
    ([0.4e-9, 0.9e-9], [0.37e-9]),
    ([], []),
    ([0.4e-9, 0.9e-9], [0.37e-9, float("nan")]),
    ([0.4e-9, 0.9e-9], [0.37e-9, 1.2e-9]),
])
def test_pin_errors_fail_on_missing_or_stray_edges(reference, feedback):
    with pytest.raises(MeasurementError):
        pump.pin_errors(reference, feedback, 0.25e-9)


def test_short_timing_without_a_lead_is_the_driver_run():
    edges, width, period = pump.short_timing(2)
    assert edges == pytest.approx([pump.SHORT_FIRST, pump.SHORT_FIRST + pump.SHORT_PERIOD])
    assert (width, period) == (pytest.approx(pump.SHORT_PERIOD / 2), pytest.approx(pump.SHORT_PERIOD))
    edges, width, period = pump.short_timing(2, 0.4e-9)
    assert edges[0] == pytest.approx(0.45e-9) and period == pytest.approx(pump.SHORT_PERIOD + 0.8e-9)
    assert width - 0.4e-9 == pytest.approx(pump.SHORT_PERIOD / 2)


def short_waves(reference, pin_errors, offset, icp=20e-6, step=0.2e-12):
    """Waves of a short run whose pump charge is icp (pin error - offset) at each comparison."""
    time = np.arange(0.0, reference[-1] + 0.5e-9, step)
    ref = sum(pulse(time, t, t + 0.2e-9) for t in reference)
    fb = sum(pulse(time, t + e, t + e + 0.2e-9) for t, e in zip(reference, pin_errors))
    current = np.zeros_like(time)
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    for t, e in zip(reference, pin_errors):
        start = t + min(e, 0.0)
        current += np.where((time >= start) & (time < start + abs(e - offset)), np.sign(e - offset) * icp, 0.0)
        up += pulse(time, t, t + max(e, 0.0) + 40e-12)
        dn += pulse(time, t + e, t + max(e, 0.0) + 40e-12)
    return {"time": time, "v(ref)": ref, "v(fb)": fb, "v(up)": up, "v(dn)": dn, "i(vhold)": current}


def test_short_run_reads_the_errors_at_the_pins(monkeypatch, tmp_path):
    # a feedback path 4 ps slower than its lead: the pins see -26 and +34 ps where the sources say -30 and +30
    lead = 0.2e-9
    reference, _, _ = pump.short_timing(2, lead)
    waves = short_waves(reference, [-26e-12, 34e-12], 2e-12)
    bodies = []
    monkeypatch.setattr(pump.spice, "simulate", lambda c, name, body: bodies.append(body))
    monkeypatch.setattr(pump.spice, "read_raw", lambda path: waves)
    c = Corner("tt", "tt", 0.7, 25, 1.0, 1.0, 1.5e-16, None, None, tmp_path)
    run = pump.short_run(c, [-30, 30], "short", feedback=("Xdtc fb_in fb",), lead=lead)
    assert run["errors"] == pytest.approx([-26e-12, 34e-12], abs=0.05e-12)
    assert pump.zero_charge_error(run["errors"], run["charge"]) == pytest.approx(2e-12, abs=0.2e-12)
    assert run["fb_rise"] == pytest.approx([6e-12, 6e-12], abs=0.05e-12)
    first_source = reference[0] - 30e-12 - lead
    assert f"{first_source - 10e-12:.6e} 0" in bodies[0] and "Xdtc fb_in fb" in bodies[0]


def test_feedback_lines_follow_the_seeded_blocks():
    ref, fb = pump.fb_edges([-30, 30])
    lines = pump.comparison_body(corner(), ref, fb, 3, 0.35, 9e-9, feedback=("Xdtc fb_in fb",)).splitlines()
    names = [line.split()[0] for line in lines if line.startswith(("X", "V"))]
    assert "Xfb_driver" not in names
    assert names.index("Xdtc") > max(names.index(name) for name in ("Xpfd", "Xbias", "Xcp", "Vhold"))
    plain = pump.comparison_body(corner(), ref, fb, 3, 0.35, 9e-9)
    assert "Xfb_driver fb_source fb VDD VSS pump_driver" in plain


def test_rest_listing_keeps_node_voltages_only(monkeypatch, tmp_path):
    listing = {"vctrl": 0.35, "ibp": 0.37, "up": 0.0, "dn": 0.0, "xcp.gp": 0.26, "vdd#branch": -1e-5, "@n.xcp.nnsource1[id]": 1e-6}
    bodies = []
    monkeypatch.setattr(pump.spice, "simulate", lambda c, name, body: bodies.append(body) or dict(listing))
    nodes = pump.rest_listing(corner())
    assert nodes == {"vctrl": 0.35, "ibp": 0.37, "up": 0.0, "dn": 0.0, "xcp.gp": 0.26}
    assert f".options method=trap {pump.OPERATING_POINT} klu" in bodies[0] and "print all" in bodies[0]


def test_rest_listing_without_the_pump_fails(monkeypatch):
    monkeypatch.setattr(pump.spice, "simulate", lambda c, name, body: {"vdd": 0.7, "ref": 0.0})
    with pytest.raises(MeasurementError):
        pump.rest_listing(corner())
    monkeypatch.setattr(pump.spice, "simulate", lambda c, name, body: {})
    with pytest.raises(MeasurementError):
        pump.rest_listing(corner())


def test_offset_deck_starts_from_the_listing():
    ref, fb = pump.fb_edges([-30, 30])
    body = pump.comparison_body(corner(), ref, fb, 3, 0.35, 9e-9, options="itl1=500 klu", start={"xcp.gp": 0.26, "vctrl": 0.35})
    assert ".nodeset v(xcp.gp)=0.26" in body and ".nodeset v(vctrl)=0.35" in body
    assert ".options method=trap itl1=500 klu" in body and "noopiter" not in body
    plain = pump.comparison_body(corner(), ref, fb, 3, 0.35, 9e-9)
    assert ".nodeset" not in plain and f".options method=trap {pump.OPERATING_POINT}" in plain


def test_offset_spread_known_answer_in_either_order():
    low, high, sigma = pump.offset_spread([-4e-12, 2e-12, 8e-12])
    assert (low, high) == (pytest.approx(-4e-12), pytest.approx(8e-12))
    assert sigma == pytest.approx(6e-12)
    assert pump.offset_spread([8e-12, 2e-12, -4e-12]) == pytest.approx((low, high, sigma))


def test_offset_spread_garbled_input_fails():
    with pytest.raises(MeasurementError):
        pump.offset_spread([1e-12])
    with pytest.raises(MeasurementError):
        pump.offset_spread([1e-12, float("inf")])


def test_settling_time_known_answer():
    time = np.linspace(0, 20e-9, 2001)
    dn = np.full_like(time, 10e-6)
    up = 10e-6 * (1 - 0.5 * np.exp(-np.clip(time - 1e-9, 0, None) / 2e-9))
    # 0.5 exp(-t / 2 ns) falls to 1% at 2 ns x ln 50
    assert pump.settling_time(time, up, dn, 1e-9) == pytest.approx(2e-9 * np.log(50), abs=0.02e-9)
    high = 10e-6 * (1 + 0.5 * np.exp(-np.clip(time - 1e-9, 0, None) / 2e-9))
    assert pump.settling_time(time, high, dn, 1e-9) == pytest.approx(2e-9 * np.log(50), abs=0.02e-9)
    assert pump.settling_time(time, dn, dn, 1e-9) == 0.0


def test_settling_time_fails_unsettled_or_dead():
    time = np.linspace(0, 20e-9, 2001)
    dn = np.full_like(time, 10e-6)
    with pytest.raises(MeasurementError):
        pump.settling_time(time, 0.5 * dn, dn, 1e-9)
    with pytest.raises(MeasurementError):
        pump.settling_time(time, dn, np.zeros_like(time), 1e-9)
    with pytest.raises(MeasurementError):
        pump.settling_time(time, dn, dn, 30e-9)
    with pytest.raises(MeasurementError):
        pump.settling_time(time[:-1], dn, dn, 1e-9)


def test_code_step_deck_steps_every_bit():
    body = pump.code_step_body(corner(), 0, 7, 0.35)
    for bit in range(3):
        assert f"Vicp{bit} icp{bit}_source 0 PWL(0 0 1.0000e-10 0 1.1500e-10 {{vdd}})" in body
    assert body.count(" cp\n") == 2 and "Vhold hold 0 0.35" in body
    down = pump.code_step_body(corner(), 5, 2, 0.35)
    assert "Vicp0 icp0_source 0 PWL(0 {vdd} 1.0000e-10 {vdd} 1.1500e-10 0)" in down
    assert "Vicp1 icp1_source 0 PWL(0 0 1.0000e-10 0 1.1500e-10 {vdd})" in down
    with pytest.raises(ValueError):
        pump.code_step_body(corner(), 0, 8, 0.35)
