import math
from pathlib import Path

import numpy as np
import pytest

from benches import blocks, measure, spice
from benches.measure import MeasurementError
from benches.spice import Corner, SimulationError
from tests.oscillator import fake_ring


def corner(rscale=1.0, vdd=0.7):
    return Corner("tt", "tt", vdd, 25, rscale, 1.0, 1.5e-16, None, None, None)


def test_operating_point_known_answer():
    table = [(v, 2.0e9 * (1 + 0.5 * (v - 0.2))) for v in (0.2, 0.3, 0.4, 0.5)]
    vctrl, k_f = blocks.operating_point_from(table, 2.2e9)
    assert vctrl == pytest.approx(0.4)
    assert k_f == pytest.approx(1e9 / 2.2e9)


def test_operating_point_slope_is_local():
    # a parabola from 0.275 V on, with a flat stretch below it that must not bend the slope
    def f(v):
        return 2.4e9 + 1.6e9 * (v - 0.35) - 2.0e9 * (v - 0.35) ** 2

    table = [(0.2, 2.25e9)] + [(v, f(v)) for v in (0.275, 0.35, 0.425, 0.5)]
    vctrl, k_f = blocks.operating_point_from(table, f(0.345))
    assert vctrl == pytest.approx(0.345, abs=3e-3)
    assert k_f == pytest.approx((1.6e9 - 4.0e9 * (vctrl - 0.35)) / f(0.345), rel=1e-6)


def test_refined_table_takes_the_slope_from_the_close_pair(monkeypatch):
    def f(v):
        return 2.4e9 + 1.6e9 * (v - 0.35) - 2.0e9 * (v - 0.35) ** 2

    coarse = [(v, f(v)) for v in (0.2, 0.275, 0.35, 0.425, 0.5)]
    calls = fake_ring(monkeypatch, lambda band, v: 2 * f(v))
    local = blocks.local_points(blocks.Oscillator(corner()), 4, 0.352)
    assert [c["periods"] for c in calls] == [blocks.LOCAL_PERIODS] * 2
    assert [v for v, _ in local] == pytest.approx([0.347, 0.357])
    table = blocks.refined_table(coarse, local, 0.352)
    assert [v for v, _ in table] == pytest.approx([0.2, 0.275, 0.347, 0.357, 0.425, 0.5])
    vctrl, k_f = blocks.operating_point_from(table, f(0.352))
    assert vctrl == pytest.approx(0.352, abs=1e-4)
    assert k_f == pytest.approx((1.6e9 - 4.0e9 * 0.002) / f(0.352), rel=2e-3)


def test_operating_point_outside_the_band_fails():
    table = [(0.2, 2.0e9), (0.35, 2.2e9), (0.5, 2.3e9)]
    with pytest.raises(SimulationError):
        blocks.operating_point_from(table, 2.4e9)


@pytest.mark.parametrize("table", [
    [(0.2, 2.0e9), (0.35, 2.2e9)],
    [(0.2, 2.0e9), (0.35, 1.9e9), (0.5, 2.3e9)],
    [(0.2, 2.0e9), (0.35, float("nan")), (0.5, 2.3e9)],
    [(0.35, 2.0e9), (0.2, 2.2e9), (0.5, 2.3e9)],
])
def test_operating_point_garbled_table_fails(table):
    with pytest.raises(MeasurementError):
        blocks.operating_point_from(table, 2.1e9)


def test_dtc_steps_known_answer():
    lsb, coarse, zero = blocks.steps_from([100e-12, 100e-12 + 63 * 2e-12, 100e-12 + 15 * 80e-12])
    assert lsb == pytest.approx(2e-12)
    assert coarse == pytest.approx(80e-12)
    assert zero == pytest.approx(100e-12)


def test_dtc_steps_falling_delay_fails():
    with pytest.raises(SimulationError):
        blocks.steps_from([100e-12, 90e-12, 900e-12])


def test_mean_current_and_garbled_current():
    assert blocks.mean_current(30e-6, 26e-6) == pytest.approx(28e-6)
    for up, dn in ((30e-6, -26e-6), (float("nan"), 26e-6), (0.0, 26e-6)):
        with pytest.raises(MeasurementError):
            blocks.mean_current(up, dn)


def test_icp_target_tracks_resistor_and_gain():
    nominal = blocks.icp_target(corner(), 0.4)
    assert nominal * 4e3 * 0.4 * 250e6 / (2 * math.pi) == pytest.approx(1.7e6)
    assert blocks.icp_target(corner(rscale=1.2), 0.4) == pytest.approx(nominal / 1.2)
    assert blocks.icp_target(corner(), 0.8) == pytest.approx(nominal / 2)
    with pytest.raises(MeasurementError):
        blocks.icp_target(corner(), 0.0)


def test_nearest_code_is_chosen_from_the_measured_currents():
    currents = [16e-6 * 1.155**k for k in range(8)]
    assert blocks.nearest_code(currents, 27e-6) == (4, pytest.approx(currents[4]))
    shifted = [i * 1.21 for i in currents]
    code, current = blocks.nearest_code(shifted, 27e-6)
    assert code == 2
    assert current == pytest.approx(shifted[2])


def test_nearest_code_at_the_rails():
    currents = [16e-6 * 1.155**k for k in range(8)]
    assert blocks.nearest_code(currents, 5e-6)[0] == 0
    assert blocks.nearest_code(currents, 90e-6)[0] == 7


@pytest.mark.parametrize("currents", [
    [16e-6 * 1.155**k for k in range(7)],
    [16e-6 * 1.155**k for k in range(7)] + [1e-6],
    [float("nan")] + [16e-6 * 1.155**k for k in range(1, 8)],
])
def test_nearest_code_garbled_currents_fail(currents):
    with pytest.raises(MeasurementError):
        blocks.nearest_code(currents, 27e-6)


def test_pump_code_uses_the_pump_at_the_corner(monkeypatch):
    seen = []

    def fake(c, code, vctrl):
        return 16e-6 * 1.155**code * (c.vdd / 0.7) / c.rscale

    def sweep(c, values):
        seen.append(list(values))
        return [[fake(c, k, v) for k in range(8)] for v in values]

    monkeypatch.setattr(blocks, "pump_currents", sweep)
    slow = corner(rscale=1.2, vdd=0.665)
    point = blocks.with_currents(slow, [{"vctrl": 0.31, "k_f": 0.5}])[0]
    code, current = point["icp_code"], point["icp"]
    assert seen == [[0.31]]
    target = blocks.icp_target(slow, 0.5)
    assert current == pytest.approx(fake(slow, code, 0.31))
    others = [fake(slow, k, 0.31) for k in range(8)]
    assert all(abs(math.log(current / target)) <= abs(math.log(i / target)) + 1e-12 for i in others)
    assert np.isclose(current * 4e3 * 1.2, 16e-6 * 1.155**code * 0.95 * 4e3)


def test_pump_offset_takes_the_errors_at_the_pins(monkeypatch):
    seen = {}

    def short_run(c, errors_ps, name, code, vhold, options=None, feedback=None, lead=None):
        seen.update(code=code, vhold=vhold, name=name, options=options, feedback=feedback, lead=lead)
        # the pins see each comparison 7 ps later than the sources
        errors = np.array(errors_ps) * 1e-12 + 7e-12
        return {"errors": errors, "charge": 20e-6 * (errors - 5e-12), "fb_rise": np.array([10e-12, 11e-12])}

    monkeypatch.setattr(blocks.pump, "short_run", short_run)
    offset, rise = blocks.pump_offset(corner(), 3, 0.3452, 210e-12)
    assert offset == pytest.approx(5e-12) and rise == pytest.approx(10.5e-12)
    assert seen["code"] == 3 and seen["vhold"] == 0.3452 and seen["lead"] == 210e-12
    assert "3" in seen["name"] and "3452" in seen["name"]
    assert seen["options"].split() == blocks.pump.OPERATING_POINT.split() + ["klu"]
    assert seen["feedback"] == blocks.dtc_feedback(0.7)


def test_dtc_feedback_holds_the_dtc_at_its_code():
    lines = blocks.dtc_feedback(0.7, 16)
    dtc = [line for line in lines if line.startswith("Xdtc ")]
    assert dtc == ["Xdtc fb_in " + " ".join(f"code{k}" for k in range(10)) + " fb fb_last VDD VSS dtc"]
    sources = {line.split()[0]: line.split()[3] for line in lines if line.startswith("Vcode")}
    assert sources["Vcode4"] == "{vdd}" and all(sources[f"Vcode{k}"] == "{0}" for k in range(10) if k != 4)
    assert ".ic v(fb)=0" in lines and ".ic v(fb_in)=0" in lines
    assert ".ic v(xdtc.g4)=0.7" in lines and ".ic v(xdtc.g3)=0" in lines
    assert "Cwire_fb fb VSS {cwire}" in lines


def test_feedback_lead_known_answer():
    assert blocks.feedback_lead(180e-12, 2e-12) == pytest.approx(212e-12)
    assert blocks.feedback_lead(180e-12, 2e-12, 0) == pytest.approx(180e-12)
    for values in ((0.0, 2e-12), (180e-12, -2e-12), (180e-12, float("nan"))):
        with pytest.raises(MeasurementError):
            blocks.feedback_lead(*values)
    with pytest.raises(MeasurementError):
        blocks.feedback_lead(180e-12, 2e-12, 64)


def fake_sweep(asked):
    def pump_sweep(c, code, values):
        asked.append((code, tuple(values)))
        up = np.array([16e-6 * 1.155**code * (1 + v) for v in values])
        return up, up * 0.98
    return pump_sweep


def test_pump_currents_one_deck_a_code_for_every_vctrl(monkeypatch):
    asked = []
    monkeypatch.setattr(blocks, "pump_sweep", fake_sweep(asked))
    currents = blocks.pump_currents(corner(), [0.36, 0.31])
    assert sorted(code for code, _ in asked) == list(range(8))
    assert all(values == (0.36, 0.31) for _, values in asked)
    for index, v in enumerate((0.36, 0.31)):
        assert currents[index] == pytest.approx([16e-6 * 1.155**k * (1 + v) * 0.99 for k in range(8)])


def test_pump_currents_refuse_a_dead_side(monkeypatch):
    monkeypatch.setattr(blocks, "pump_sweep", lambda c, code, values: (np.full(len(values), 16e-6), np.zeros(len(values))))
    with pytest.raises(MeasurementError):
        blocks.pump_currents(corner(), [0.33])
    with pytest.raises(ValueError):
        blocks.pump_currents(corner(), [])


def sweep_table(start=0.30, stop=0.40, step=2.5e-3):
    controls = np.arange(start, stop + step / 2, step)
    return np.column_stack([controls, 13e-6 + 2e-8 * controls, controls, 12e-6 + 4e-8 * controls])


def test_sweep_currents_read_each_side_at_its_vctrl():
    up, dn = blocks.sweep_currents(sweep_table(), np.array([0.3456, 0.3011]))
    assert up == pytest.approx(13e-6 + 2e-8 * np.array([0.3456, 0.3011]), rel=1e-12)
    assert dn == pytest.approx(12e-6 + 4e-8 * np.array([0.3456, 0.3011]), rel=1e-12)


@pytest.mark.parametrize("garble", ["short", "columns", "nan", "order", "outside"])
def test_sweep_currents_refuse_a_garbled_sweep(garble):
    data = sweep_table()
    values = np.array([0.35])
    if garble == "short":
        data = data[:1]
    elif garble == "columns":
        data = data[:, :3]
    elif garble == "nan":
        data[5, 1] = np.nan
    elif garble == "order":
        data = data[::-1]
    else:
        values = np.array([0.35, 0.41])
    with pytest.raises(SimulationError):
        blocks.sweep_currents(data, values)


def test_pump_sweep_deck_spans_and_quits():
    deck = blocks.pump_sweep_deck(5, 0.3375, 0.3725, blocks.PUMP_SWEEP_STEP)
    assert "dc Vhold 0.3375 0.3725 0.0025" in deck
    assert "Xcpup VDD VSS VDD VSS VDD ibpup" in deck and "Xcpdn VSS VDD VDD VSS VDD ibpdn" in deck
    assert deck.rstrip().endswith("quit\n.endc")


def state_of(bands, value=0.3):
    """A running state with one plate a bank on each of two ring nodes, each plate at a value of its own."""
    state = {"ck": 0.1, "xvco.p0": 0.2}
    for node in ("p0", "n1"):
        for bit in range(5):
            state[f"xvco.xbank_{node}.plate{bit}"] = value + bit / 100 + (node == "n1") / 10
    return state


def test_carried_state_across_several_bits():
    state = state_of(0)
    # band 0 to band 5: banks 0 and 2 turn on, and the operating point grounds their plates
    start = blocks.carried_state(state, 0, 5)
    assert "xvco.xbank_p0.plate0" not in start and "xvco.xbank_n1.plate2" not in start
    assert start["xvco.xbank_p0.plate1"] == state["xvco.xbank_p0.plate1"]
    assert start["ck"] == 0.1 and start["xvco.p0"] == 0.2
    # band 5 back to band 0: both turn off and borrow plate 1 of their own node, off in both bands
    back = blocks.carried_state(state, 5, 0)
    assert back["xvco.xbank_p0.plate0"] == back["xvco.xbank_p0.plate2"] == state["xvco.xbank_p0.plate1"]
    assert back["xvco.xbank_n1.plate2"] == state["xvco.xbank_n1.plate1"]
    assert blocks.carried_state(state, 5, 5) == state


def test_carried_state_without_a_plate_left_off():
    state = state_of(31)
    start = blocks.carried_state(state, 31, 0)
    assert not any("plate" in node for node in start)
    assert start == {"ck": 0.1, "xvco.p0": 0.2}


def test_oscillator_starts_from_the_nearest_run_in_either_order(monkeypatch):
    calls = fake_ring(monkeypatch, lambda band, v: 4.8e9 * (1 - 0.05 * band) * (1 + 0.7 * (v - 0.35)))
    ring = blocks.Oscillator(corner())
    assert ring.frequencies(4, [0.35]) == [pytest.approx(2.4e9 * 0.8)]
    assert calls[0]["start"] is None
    for order in ([(5, 0.35), (4, 0.2)], [(4, 0.2), (5, 0.35)]):
        ring.runs = {key: {"state": {"ck": key[1], "band": key[0]}, "edge": "rise"} for key in [(4, 0.35), *order]}
        # one bit from band 4 and band 5 each; the nearer vctrl decides
        assert ring.start(6, 0.34)["distance"] == (1, pytest.approx(0.01))
        assert ring.start(6, 0.34)["state"]["ck"] == 0.35
        assert ring.start(6, 0.21)["state"]["ck"] == 0.2
        # band 5 is nearer in vctrl but a bank away, so band 4's run at 0.2 V starts band 4
        assert ring.start(4, 0.34)["state"]["ck"] == 0.35
        assert ring.start(4, 0.25)["state"]["ck"] == 0.2
        assert ring.start(4, 0.25)["distance"] == (0, pytest.approx(0.05))
        assert ring.start(4, 0.25)["edge"] == "rise"


def test_oscillator_pair_starts_from_the_state_before_either_ran(monkeypatch):
    calls = fake_ring(monkeypatch, lambda band, v: 4.8e9 * (1 + 0.7 * (v - 0.35)))
    ring = blocks.Oscillator(corner())
    ring.frequencies(4, [0.35])
    ring.frequencies(4, [0.340, 0.350])
    assert [c["start"]["state"]["ck"] for c in calls[1:]] == [0.35, 0.35]
    ring.frequencies(4, [0.346])
    assert calls[-1]["start"]["state"]["ck"] == pytest.approx(0.35)
    assert sorted(ring.runs) == [(4, 0.34), (4, 0.346), (4, 0.35)]


def test_settle_grows_with_the_distance_to_the_start():
    assert blocks.settle_crossings(None) == blocks.KICK_SETTLE
    assert blocks.settle_crossings({"distance": (1, 0.0)}) == blocks.BAND_SETTLE
    assert blocks.settle_crossings({"distance": (0, 0.01)}) == blocks.NEAR_SETTLE
    assert blocks.settle_crossings({"distance": (0, 0.15)}) == blocks.FAR_SETTLE
    assert blocks.NEAR_SETTLE < blocks.FAR_SETTLE < blocks.KICK_SETTLE


def square_wave(frequency, duty=0.5, stop=4e-9, step=2.9e-12, vdd=0.7, edge=15e-12):
    """A clock with linear edges, starting low, and its time points."""
    time = np.arange(0.0, stop, step)
    phase = (time * frequency) % 1.0
    rise = edge * frequency
    high = np.clip(phase / rise, 0, 1) * (phase < duty) + np.clip((duty + rise - phase) / rise, 0, 1) * (phase >= duty)
    return time, vdd * high


@pytest.mark.parametrize("duty", [0.5, 0.4])
def test_ring_frequency_known_answer(duty):
    time, ck = square_wave(4.81e9, duty)
    assert blocks.ring_frequency(time, ck, 0.35, 0.3e-9, 8) == pytest.approx(4.81e9, rel=2e-5)
    assert blocks.ring_frequency(time, ck, 0.35, 0.3e-9, 4) == pytest.approx(4.81e9, rel=2e-5)
    time, ck = square_wave(2.405e9, duty)
    assert blocks.ring_frequency(time, ck, 0.35, 0.3e-9, 4) == pytest.approx(2.405e9, rel=2e-5)


def test_ring_frequency_needs_enough_crossings():
    time, ck = square_wave(4.81e9, stop=1.5e-9)
    with pytest.raises(MeasurementError):
        blocks.ring_frequency(time, ck, 0.35, 0.3e-9, 8)
    with pytest.raises(MeasurementError):
        blocks.ring_frequency(time, np.full_like(time, 0.7), 0.35, 0.0, 2)
    with pytest.raises(MeasurementError):
        blocks.ring_frequency(time, np.where(time > 1e-9, np.nan, ck), 0.35, 0.0, 2)


def fake_run(monkeypatch, frequency, falls, claimed=None):
    """A deck that stops on the given count of ck falls, as autostop would, and claims the time
    of the last one (or claimed) as its measured end."""
    time, ck = square_wave(frequency, stop=(falls + 2) / frequency)
    ends = measure.edges(time, ck, 0.35, rising=False)
    keep = time <= ends[falls - 1] + 4e-12
    seen = {}

    def simulate(c, name, body, measures=()):
        seen["body"] = body
        return {"finished": ends[falls - 1] if claimed is None else claimed, "state0": 0.25}

    monkeypatch.setattr(blocks.spice, "simulate", simulate)
    monkeypatch.setattr(blocks.spice, "read_raw", lambda path: {"time": time[keep], "v(ck)": ck[keep]})
    return seen


class Folder:
    vdd = 0.7
    folder = Path("/nonexistent")


def test_ring_run_from_a_kick(monkeypatch):
    seen = fake_run(monkeypatch, 4.81e9, blocks.KICK_SETTLE + 4 + 1)
    run = blocks.ring_run(Folder, 4, 0.35, ["ck"], None, 4)
    assert run["frequency"] == pytest.approx(4.81e9, rel=2e-5)
    assert run["edge"] == "fall" and run["state"] == {"ck": 0.25}
    assert f"fall={blocks.KICK_SETTLE + 5} td=0" in seen["body"]
    assert ".ic v(xvco.p0)=0" in seen["body"]


def test_ring_run_from_a_state_alternates_the_edge(monkeypatch):
    seen = fake_run(monkeypatch, 4.81e9, blocks.NEAR_SETTLE + 8 + 1)
    start = {"state": {"ck": 0.3}, "edge": "rise", "distance": (0, 0.005)}
    run = blocks.ring_run(Folder, 4, 0.345, ["ck"], start, 8)
    assert run["frequency"] == pytest.approx(4.81e9, rel=2e-5)
    assert run["edge"] == "fall"
    assert ".ic v(ck)=3.000000e-01" in seen["body"]
    assert f"fall={blocks.NEAR_SETTLE + 9}" in seen["body"]


def test_ring_run_fails_on_a_miscount(monkeypatch):
    fake_run(monkeypatch, 4.81e9, blocks.KICK_SETTLE + 4)
    with pytest.raises(SimulationError):
        blocks.ring_run(Folder, 4, 0.35, ["ck"], None, 4)
    fake_run(monkeypatch, 4.81e9, blocks.KICK_SETTLE + 5, claimed=1e-9)
    with pytest.raises(SimulationError):
        blocks.ring_run(Folder, 4, 0.35, ["ck"], None, 4)


def synthetic_force_waves(source, taps=(0.30, 0.40), filter_values=(4e3, 90e-12, 4.5e-12)):
    time = np.linspace(0.0, blocks.FORCE_STOP, 1261)
    start = (0.35, 0.35)
    vctrl = np.full(time.size, 0.35)
    after = time >= blocks.FORCE_LOW
    vctrl[after] = blocks.forced_wave(
        filter_values, source, [(taps[0], blocks.FORCE_LOW), (taps[1], blocks.FORCE_HIGH)], start, time[after]
    )
    return time, vctrl, np.full(time.size, 0.35)


@pytest.mark.parametrize("source", [150.0, 300.0, 700.0])
def test_force_path_fit_reads_the_source_resistance(source):
    fitted, taps, misfit = blocks.fit_force_path(*synthetic_force_waves(source), (4e3, 90e-12, 4.5e-12))
    assert fitted == pytest.approx(source, rel=0.01)
    assert taps == pytest.approx((0.30, 0.40), abs=1e-4)
    assert misfit < 1e-5


def test_force_path_fit_refuses_garbled_waves():
    time, vctrl, vint = synthetic_force_waves(300.0)
    vctrl[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        blocks.fit_force_path(time, vctrl, vint, (4e3, 90e-12, 4.5e-12))
    with pytest.raises(measure.MeasurementError):
        blocks.fit_force_path(time[:40], vctrl[:40], vint[:40], (4e3, 90e-12, 4.5e-12))
    short = time < blocks.FORCE_HIGH
    with pytest.raises(measure.MeasurementError):
        blocks.fit_force_path(time[short], vctrl[short], vint[short], (4e3, 90e-12, 4.5e-12))


def test_settling_time_constant_is_the_slow_pole():
    # C2 negligible: the integrating node charges through the source alone
    assert blocks.settling_time_constant((4e3, 90e-12, 1e-16), 300.0) == pytest.approx(300 * 90e-12, rel=0.01)
    # a stiff source: vctrl relaxes through R into C2
    assert blocks.settling_time_constant((4e3, 90e-12, 4.5e-12), 1e-3) == pytest.approx(4e3 * 4.5e-12, rel=0.01)
    assert blocks.settling_time_constant((4e3, 90e-12, 4.5e-12), 600.0) > blocks.settling_time_constant((4e3, 90e-12, 4.5e-12), 300.0)


def test_high_times_known_answer():
    rises = [1e-9, 3.5e-9, 6.4e-9]
    falls = [2.67e-9, 5.17e-9, 8.0e-9]
    assert blocks.high_times(rises, falls) == pytest.approx([1.67e-9, 1.67e-9])
    assert blocks.high_times(rises, [2.0e-9, 5.9e-9]) == pytest.approx([1.0e-9, 2.4e-9])


@pytest.mark.parametrize("rises, falls", [
    ([1e-9], [2e-9]),
    ([1e-9, 3.5e-9], []),
    ([1e-9, 3.5e-9], [2e-9, 3e-9]),
    ([3.5e-9, 1e-9], [2e-9]),
    ([1e-9, np.nan], [2e-9]),
])
def test_high_times_fail_on_garbled_edges(rises, falls):
    with pytest.raises(MeasurementError):
        blocks.high_times(rises, falls)


def mmd_sequence_waves(moduli, high_clocks, frequency=2.4e9, delay=36e-12, fall_delay=42e-12, vdd=0.7):
    period = 1 / frequency
    time = np.arange(0, 30e-9, 0.2e-12)
    clock_rises = 0.3e-9 + 10e-12 + period * np.arange(80)
    clock = np.where(((time - 0.3e-9) % period < period / 2) & (time >= 0.3e-9), vdd, 0.0)
    first = clock_rises[clock_rises > blocks.MMD_RELEASE + 20e-12][0]
    launches = first + period * np.concatenate(([0], np.cumsum(moduli)))
    div = np.zeros_like(time)
    for launch, high in zip(launches, list(high_clocks) + [4]):
        div[(time >= launch + delay) & (time < launch + high * period + fall_delay)] = vdd
    return time, clock, div


@pytest.mark.parametrize("moduli, high_clocks, shortest", [((6, 8), (4, 6), 4), ((8, 6), (6, 4), 4), ((6, 8), (5, 3), 3)])
def test_mmd_high_time_takes_the_shortest_period(monkeypatch, moduli, high_clocks, shortest):
    asked = {}

    def waves(corner, name, f_i_hz, stop, applied, changes):
        asked.update(applied=applied, changes=changes)
        return mmd_sequence_waves(applied, high_clocks)

    monkeypatch.setattr(blocks, "mmd_waves", waves)
    found = blocks.mmd_high_time(corner(), 2.4e9, moduli)
    assert found == pytest.approx(shortest / 2.4e9 + 6e-12, abs=0.5e-12)
    assert asked["applied"] == list(moduli) and len(asked["changes"]) == 1


def test_mmd_high_time_fails_on_a_miscount(monkeypatch):
    monkeypatch.setattr(blocks, "mmd_waves", lambda *a: mmd_sequence_waves((6, 7), (4, 4)))
    with pytest.raises(SimulationError):
        blocks.mmd_high_time(corner(), 2.4e9, (6, 8))


def test_mmd_sequence_deck_closes_after_the_last_period():
    deck = blocks.mmd_sequence_deck(2.4e9, [6, 7], [4e-9], 10e-9, blocks.MMD_STEP)
    assert f".meas tran closing_rise when v(div)={{vdd/2}} rise=3 td={blocks.MMD_RELEASE:.4e}" in deck
    bit0 = next(line for line in deck.splitlines() if line.startswith("Vm0 "))
    assert "4.000000e-09 {1*vdd}" in bit0 and "{0*vdd}" in bit0


def test_dtc_edges_from_the_bench_decks(monkeypatch):
    table = {"last_code0_ps": 930.0, "last_ps": 1120.0, "delays_ps": {0: 120.0, 1023: 1000.0}}
    monkeypatch.setattr(blocks, "dtc_rest_listing", lambda corner: {})
    monkeypatch.setattr(blocks, "dtc_scale", lambda corner, rest, prefix: table)
    monkeypatch.setattr(blocks.early_trim, "fb_to_early", lambda corner: 95e-12)
    found = blocks.dtc_edges(corner())
    assert (found["last_code0"], found["last_top"], found["output_top"], found["fb_to_early"]) == pytest.approx(
        (930e-12, 1120e-12, 1000e-12, 95e-12)
    )
    assert found["delays"][0] == pytest.approx(120e-12)


def test_mean_step_uses_end_points():
    values = [100.0, 101.0, 103.5, 104.0, 108.0]
    assert blocks.mean_step(values) == pytest.approx(2.0)


@pytest.mark.parametrize("bad", [[5.0, 4.0, 3.0], [1.0], [1.0, np.inf]])
def test_mean_step_rejects_falling_or_short_input(bad):
    with pytest.raises(MeasurementError):
        blocks.mean_step(bad)


def test_code_bits_and_range():
    assert blocks.dtc_code_bits(1023) == [1] * 10
    assert blocks.dtc_code_bits(64 + 5) == [1, 0, 1, 0, 0, 0, 1, 0, 0, 0]
    for bad in (-1, 1024, 2.5):
        with pytest.raises(ValueError):
            blocks.dtc_code_bits(bad)


def test_edge_delays_for_the_plant():
    table = {"last_code0_ps": 930.0, "last_ps": 1120.0, "delays_ps": {0: 120.0, 63: 183.0, 1023: 1000.0}}
    found = blocks.dtc_edge_delays(table, 90e-12)
    assert (found["last_code0"], found["last_top"], found["output_top"], found["fb_to_early"]) == pytest.approx(
        (930e-12, 1120e-12, 1000e-12, 90e-12)
    )
    assert found["delays"][63] == pytest.approx(183e-12)


LISTING = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
c0 = 0.0000000000e+00
div = 7.0000000000e-01
n.xflop0.nm1#di = 1.0e-03
vdd = 7.0000000000e-01
vdd#branch = -1.2e-06
xdtc.t0 = 7.0000000000e-01
xdtc.xstage1.s = 0.0000000000e+00
xflop0.n_4_1 = 6.9000000000e-01
Total iterations = 626
"""


def test_node_voltages_reads_a_listing():
    values = blocks.dtc_node_voltages(LISTING)
    assert values == {
        "c0": 0.0,
        "div": 0.7,
        "vdd": 0.7,
        "xdtc.t0": 0.7,
        "xdtc.xstage1.s": 0.0,
        "xflop0.n_4_1": 0.69,
    }


@pytest.mark.parametrize("text", ["", "div = 0.7\nvdd = 0.7\n", "xdtc.t0 = high\n"])
def test_node_voltages_garbled_listing_raises(text):
    with pytest.raises(MeasurementError):
        blocks.dtc_node_voltages(text)


def test_nodeset_lines_leave_out_sources_and_held_nodes():
    rest = blocks.dtc_node_voltages(LISTING)
    rest["register3"] = 0.7
    lines = blocks.dtc_nodeset_lines(rest, blocks.dtc_held_nodes(0, 0.7))
    assert lines == [".nodeset v(xflop0.n_4_1)=0.69"]


def test_fast_static_deck_starts_from_the_listing():
    rest = blocks.dtc_node_voltages(LISTING)
    text, measures = blocks.dtc_static_deck(1023, 1.5e-9, 0.7, rest=rest, last=True)
    assert ".nodeset v(xflop0.n_4_1)=0.69" in text
    assert "noopiter" not in text and "autostop" in text
    assert ".tran 3p 1.5e-09 0 3p" in text
    assert measures == ["delay", "input", "last"]
    text, measures = blocks.dtc_static_deck(1023, 1.5e-9, 0.7)
    assert "nodeset" not in text and "noopiter" in text
    assert ".tran 1p 1.5e-09 0 1p" in text
    assert measures == ["delay", "input"]


def test_rest_state_follows_the_code():
    state = blocks.dtc_rest_state(64 + 1, 0.7)
    assert state["xdtc.s6"] == 0.7 and state["xdtc.p6"] == 0.0
    assert state["xdtc.s7"] == 0.0 and state["xdtc.p7"] == 0.7
    assert state["xdtc.g0"] == 0.7 and state["xdtc.a0"] == 0.0
    assert state["xdtc.g1"] == 0.0 and state["xdtc.a1"] == 0.7
    assert state["xdtc.t0"] == 0.7 and state["xdtc.u0"] == 0.0 and state["xdtc.f"] == 0.0


def test_rest_state_rejects_a_code_out_of_range():
    with pytest.raises(ValueError):
        blocks.dtc_rest_state(1024, 0.7)


def local_nets(text, name):
    """Nets of a subcircuit that are not its ports, from its device and instance lines."""
    lines = text[text.index(f".subckt {name} "):].split(".ends")[0].splitlines()
    ports = {w.lower() for w in lines[0].split()[2:] if "=" not in w}
    nets = set()
    for line in lines[1:]:
        words = [w for w in line.split() if "=" not in w]
        if not words or words[0][0] in "*":
            continue
        kind = words[0][0].upper()
        if kind == "X":
            nets.update(words[1:-1])
        elif kind in "NC":
            nets.update(words[1:-1] if kind == "N" else words[1:3])
    return {n.lower() for n in nets} - ports - {"0"}


def test_rest_state_names_every_net_of_the_dtc():
    text = (spice.ROOT / "circuits" / "dtc.sp").read_text()
    stages = [line.split()[0].lower() for line in text.splitlines() if line.startswith("Xstage")]
    expected = {f"xdtc.{n}" for n in local_nets(text, "dtc")}
    expected |= {f"xdtc.{stage}.{n}" for stage in stages for n in local_nets(text, "dtc_stage")}
    for kind in ("dtc_delay", "dtc_nand"):
        instances = [line.split()[0].lower() for line in text.splitlines() if line.startswith("X") and f" {kind} " in line]
        assert instances
        expected |= {f"xdtc.{name}.{n}" for name in instances for n in local_nets(text, kind)}
    assert len(stages) == blocks.DTC_COARSE_TAPS - 1
    assert {"xdtc.reset", "xdtc.release", "xdtc.xstage15.s"} <= expected
    assert set(blocks.dtc_rest_state(0, 0.7)) == expected


def test_rest_state_holds_the_chain_reset():
    state = blocks.dtc_rest_state(0, 0.7)
    assert state["xdtc.reset"] == 0.7 and state["xdtc.release"] == 0.0
    assert all(state[f"xdtc.xstage{k}.s"] == 0.0 and state[f"xdtc.t{k}"] == 0.7 for k in range(1, 16))


def test_dtc_rest_listing_runs_once_for_jobs_side_by_side(monkeypatch, tmp_path):
    import time
    from concurrent.futures import ThreadPoolExecutor

    corner = spice.local_corner("tt", folder=tmp_path)
    calls = []

    def simulate(c, name, body, measures=(), extra_init=""):
        calls.append(name)
        time.sleep(0.05)
        (c.folder / name).mkdir(parents=True, exist_ok=True)
        (c.folder / name / "run.log").write_text("xdtc.reset = 7.0000000000e-01\nout = 0.0000000000e+00\n")

    monkeypatch.setattr(spice, "simulate", simulate)
    monkeypatch.setattr(blocks, "_rest_listings", {})
    with ThreadPoolExecutor(3) as pool:
        listings = list(pool.map(lambda _: blocks.dtc_rest_listing(corner), range(3)))
    assert calls == ["dtc_rest"]
    assert all(listing == {"xdtc.reset": 0.7, "out": 0.0} for listing in listings)
