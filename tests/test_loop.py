import dataclasses
import re
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from benches import cosim, loop
from benches.spice import Corner, SimulationError
from model import parameters


def corner(rscale=1.0, cscale=1.0, vdd=0.7, folder=None):
    return Corner("tt", "tt", vdd, 25, rscale, cscale, 1.5e-16, None, None, folder)


def preset(vctrl=0.35, k_f=0.6, offset=6e-12):
    return loop.Preset(
        band=4, table=[(0.2, 2.2e9), (0.35, 2.4e9), (0.5, 2.6e9)], vctrl=vctrl, k_f=k_f, icp_code=2,
        icp=21e-6, icp_target=20e-6, pump_offset=offset, fb_rise=10e-12, lsb=1.8e-12, coarse=70e-12, code0_delay=100e-12,
        mmd_delay=40e-12, gain=231, coarse_step=39, filter_values=(4.1e3, 88e-12, 45e-12),
    )


def test_preset_words():
    assert loop.preset_words(preset()) == dict(
        n_int=9, frac=39322, band_preset=4, icp_preset=2, gain_preset=231, coarse_preset=39, trim_preset=16
    )


@pytest.mark.parametrize("change", [dict(band=32), dict(icp_code=8), dict(gain=0), dict(coarse_step=64)])
def test_preset_out_of_the_registers_fails(change):
    with pytest.raises(ValueError):
        loop.preset_words(dataclasses.replace(preset(), **change))


@pytest.fixture
def compiled(monkeypatch):
    """Compilations that a deck asks for, with no compiler run."""
    seen = []

    def compile_image(folder, top, sources, parameters):
        seen.append(dict(top=top, sources=[Path(s) for s in sources], parameters=parameters))
        return Path(folder) / f"{top}.vvp"

    monkeypatch.setattr(cosim, "compile_image", compile_image)
    return seen


def deck_text(deck, tmp_path):
    edges = loop.reference_edges(1e-9, 3)
    return deck(corner(folder=tmp_path), preset(), tmp_path / "deck", edges, 7e-9, 6.5e-9, 0.35)


def bridge(text, model):
    """Input and output lists of the instance of a model."""
    line = next(line for line in text.splitlines() if line.endswith(f" {model}"))
    found = re.fullmatch(r"\S+ \[([^\]]*)\] \[([^\]]*)\] \S+", line)
    assert found, line
    return found.group(1).split(), found.group(2).split()


LOOP_INPUTS = "ref div last early in_window logic_rst_n".split()
LOOP_OUTPUTS = (
    "band4 band3 band2 band1 band0 icp2 icp1 icp0 force1 force0 m3 m2 m1 m0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0"
    " trim4 trim3 trim2 trim1 trim0 lock cal_fail"
).split()


def test_transistor_deck_runs_the_logic_top(compiled, tmp_path):
    text = deck_text(loop.transistor_deck, tmp_path)
    assert [c["top"] for c in compiled] == ["loop_top"]
    assert compiled[0]["parameters"] == loop.preset_words(preset())
    names = [s.name for s in compiled[0]["sources"]]
    assert names[0] == "loop_top.sv" and "pll_logic.sv" in names and "frac_accum.sv" in names

    reads, digital = bridge(text, "logic_input")
    assert reads == LOOP_INPUTS
    assert digital == [f"{net}_digital" for net in LOOP_INPUTS]
    inputs, outputs = bridge(text, "logic_cosim")
    assert inputs == digital
    assert outputs == [f"logic_{net}" for net in LOOP_OUTPUTS]
    driven, analog = bridge(text, "logic_output")
    assert driven == outputs
    assert analog == [f"{net}_logic" for net in LOOP_OUTPUTS]
    assert 'sim_args=["loop_top.vvp"]' in text
    # the bridge inverts and each output cell's inverter restores the level
    assert re.search(r"^\.model logic_output dac_bridge out_low=\{vdd\} out_high=0 ", text, re.M)

    for net in LOOP_OUTPUTS:
        driver = "loop_band_driver" if net.startswith("band") else "loop_driver"
        assert f"Xbuffer_{net} {net}_logic {net} VDD 0 {driver}" in text
    assert "set xtrtol=2\nrun" in text
    assert "Xref_load ref " in text and "Xdiv_load div " in text
    assert "Xmmd i m0 m1 m2 m3 rst_n div VDD 0 mmd" in text
    assert "Xvco vctrl band0 band1 band2 band3 band4 en ck ckb VDD 0 vco" in text
    assert "Xcp up dn icp0 icp1 icp2 ibp_cp vctrl integ force0 force1 " in text
    assert not re.search(r"^V(band|icp|force)", text, re.M)


def test_settling_deck_runs_the_logic_top_with_the_divider(compiled, tmp_path):
    text = deck_text(loop.settling_deck, tmp_path)
    assert [c["top"] for c in compiled] == ["settle_top"]
    assert compiled[0]["parameters"] == {**loop.preset_words(preset()), "delay_ps": "40.000"}
    assert [s.name for s in compiled[0]["sources"]][0] == "settle_top.sv"
    assert compiled[0]["sources"][-1].name == "mmd.v"

    reads, digital = bridge(text, "logic_input")
    assert reads == LOOP_INPUTS[:1] + LOOP_INPUTS[2:]
    inputs, outputs = bridge(text, "logic_cosim")
    # the behavioural oscillator's clock is digital already
    assert inputs == ["iclk"] + digital
    every = ["div"] + [net for net in LOOP_OUTPUTS if not net.startswith("m")]
    assert outputs == [f"logic_{net}" for net in every]
    # the band bits and status pins stay digital, since no block of this deck reads them
    wanted = [net for net in every if not net.startswith("band") and net not in ("lock", "cal_fail")]
    assert bridge(text, "logic_output")[0] == [f"logic_{net}" for net in wanted]
    assert bridge(text, "logic_output")[1] == [f"{net}_logic" for net in wanted]
    for net in wanted:
        assert f"Xbuffer_{net} {net}_logic {net} VDD 0 loop_driver" in text
    assert "loop_band_driver VDD" not in text and "Xbuffer_band" not in text and "Xbuffer_lock" not in text
    assert "aoscillator vctrl iclk oscillator_model" in text
    assert re.search(r"^\.model logic_output dac_bridge out_low=\{vdd\} out_high=0 ", text, re.M)
    assert "Xdiv_load" not in text
    assert text.count("d_cosim") == 1
    assert not re.search(r"^V(band|icp|force)", text, re.M)


def subcircuit(text, name):
    found = re.search(rf"^\.subckt {name} (.*?)^\.ends {name}$", text, re.M | re.S)
    assert found, name
    return found.group(1)


@pytest.mark.parametrize("deck", [loop.transistor_deck, loop.settling_deck])
def test_every_logic_pin_stand_in_drives_a_fan_out(compiled, tmp_path, deck):
    text = deck_text(deck, tmp_path)
    pins = {"ref": "ref_logic", "last": "last_clock", "early": "early_logic", "in_window": "window_logic"}
    if deck is loop.transistor_deck:
        pins["div"] = "div_logic"
    for net, out in pins.items():
        assert re.search(rf"^X\w+_load {net} {out} VDD 0 loop_pin$", text, re.M), net
    assert not re.search(r"^X\w+_load .* loop_(driver|buffer)$", text, re.M)
    if deck is loop.transistor_deck:
        for net in ["lock", "cal_fail"]:
            assert f"Cpin_{net} {net} 0 {{1f*cscale}}" in text, net
    assert re.search(r"^Xpfd ref fb pfd_rst_n up dn early in_window trim4 trim3 trim2 trim1 trim0 VDD 0 pfd$", text, re.M)
    assert "Cpin_trim" not in text
    body = subcircuit(text, "loop_pin")
    assert re.search(r"^X1 a y VDD VSS loop_driver$", body, re.M)
    assert re.search(r"^C\w+ y VSS \{1f\*cscale\}$", body, re.M)


def test_logic_resets_before_the_dividers(compiled, tmp_path):
    text = deck_text(loop.transistor_deck, tmp_path)
    release = re.search(r"^Vlogic_reset logic_rst_n 0 pwl\(0 0 (\S+) ", text, re.M)
    divider = re.search(r"^Vreset rst_n 0 pwl\(0 0 (\S+) ", text, re.M)
    assert float(release.group(1)) == pytest.approx(50e-12)
    assert divider.group(1) == "0.3n"


def wrapper_ports(path):
    """(direction, width) of each port of a logic wrapper, in order."""
    header = path.read_text().split(");", 1)[0]
    ports = re.findall(r"(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", header)
    return [(direction, int(top or 0) + 1) for direction, top, _ in ports]


@pytest.mark.parametrize(
    "path, inputs, outputs",
    [
        (cosim.LOOP_TOP, cosim.LOOP_INPUTS, cosim.LOOP_OUTPUTS),
        (cosim.SETTLE_TOP, cosim.SETTLE_INPUTS, cosim.SETTLE_OUTPUTS),
    ],
)
def test_bridge_lists_match_the_wrapper_ports(path, inputs, outputs):
    ports = wrapper_ports(path)
    assert [w for d, w in ports if d == "input"] == [1] * len(inputs)
    widths = [w for d, w in ports if d == "output"]
    assert sum(widths) == len(outputs)
    # each bus keeps one net name, numbered from its top bit down
    start = 0
    for width in widths:
        group = outputs[start:start + width]
        stems = {re.sub(r"\d+$", "", net) for net in group}
        assert len(stems) == 1, group
        if width > 1:
            assert [int(re.search(r"\d+$", net).group()) for net in group] == list(range(width - 1, -1, -1)), group
        start += width


def test_reference_edges_jump():
    edges = loop.reference_edges(10e-9, 11, 80e-12, 5)
    assert np.diff(edges)[:4] == pytest.approx([4e-9] * 4)
    assert edges[5] - edges[4] == pytest.approx(4e-9 + 80e-12)
    assert np.diff(edges)[5:] == pytest.approx([4e-9] * 5)
    assert loop.reference_edges(10e-9, 3) == pytest.approx([10e-9, 14e-9, 18e-9])


def test_reference_source_rises_at_each_edge():
    text = loop.reference_source([1e-9, 5.08e-9], 0.7)
    values = [float(v) for v in text[4:-1].split()]
    points = list(zip(values[::2], values[1::2]))
    rises = [t for (t, v), (_, w) in zip(points, points[1:]) if v == 0 and w == 0.7]
    assert rises == pytest.approx([1e-9, 5.08e-9])
    assert all(b >= a for (a, _), (b, _) in zip(points, points[1:]))


def test_analysis_seconds():
    assert loop.analysis_seconds("x\nTotal analysis time (seconds) = 12.5\n") == 12.5
    with pytest.raises(SimulationError):
        loop.analysis_seconds("no time here")


RUSAGE = """Transient iterations = 13477
Transient timepoints = 3956
Accepted timepoints = 2956
Rejected timepoints = 1000
Transient iterations for the last time point = 0
"""


def test_run_counts_read_the_rusage_listing():
    assert loop.run_counts("x\n" + RUSAGE) == {"timepoints": 2956, "rejected": 1000, "iterations": 13477}


@pytest.mark.parametrize("missing", ["Accepted timepoints", "Rejected timepoints", "Transient iterations ="])
def test_run_counts_without_a_count_fail(missing):
    log = "\n".join(line for line in RUSAGE.splitlines() if not line.startswith(missing))
    with pytest.raises(SimulationError):
        loop.run_counts(log)


def test_pair_counts_add_the_held_run(tmp_path):
    for name, points in (("settle_held", 1105), ("settle", 2956)):
        (tmp_path / name).mkdir()
        (tmp_path / name / "run.log").write_text(RUSAGE.replace("2956", str(points)))
    counts = loop.pair_counts(tmp_path, ("settle_held", "settle"))
    assert counts == {"timepoints": 1105 + 2956, "rejected": 2000, "iterations": 2 * 13477}


def test_pair_counts_without_a_log_fail(tmp_path):
    (tmp_path / "settle").mkdir()
    (tmp_path / "settle" / "run.log").write_text(RUSAGE)
    with pytest.raises(SimulationError):
        loop.pair_counts(tmp_path, ("settle_held", "settle"))


@pytest.mark.parametrize("deck", [loop.transistor_deck, loop.settling_deck])
def test_held_deck_ends_at_its_feedback_edge(compiled, tmp_path, deck):
    edges = loop.reference_edges(1e-9, 3)
    held = deck(corner(folder=tmp_path), preset(), tmp_path / "deck", edges, 7e-9, 6.5e-9, 0.35, until_feedback=3)
    assert ".meas tran held_feedback when v(fb)={vdd/2} rise=3\n" in held
    assert re.search(r"^\.options autostop$", held, re.M)
    placed = deck_text(deck, tmp_path)
    assert "autostop" not in placed and ".meas" not in placed
    for text in (held, placed):
        assert text.rstrip().endswith("quit\n.endc")
        assert "rusage all\n" in text


@pytest.mark.parametrize("first_feedback", [1, 2])
def test_held_run_asks_for_its_own_feedback_edge(monkeypatch, tmp_path, first_feedback):
    asked = []

    def deck(c, p, folder, edges, release, stop, vctrl, step=None, until_feedback=None):
        asked.append((stop, until_feedback))
        return "deck"

    time = np.linspace(0, 9.5e-9, 9501)
    fb_rises = [0.5e-9, 4.2e-9, 8.4e-9]
    waves = {"time": time, "v(ref)": square(time, [1.03e-9], [3e-9]),
             "v(fb)": square(time, fb_rises, [r + 2e-9 for r in fb_rises])}

    def simulate_raw(c, name, make_body, steps=None):
        make_body(steps[0])
        return waves, 1.0

    monkeypatch.setattr(loop, "simulate_raw", simulate_raw)
    held = loop.held_run(corner(folder=tmp_path), preset(), deck, "held", 0.35, first_feedback, ((3e-12, 2),))
    assert asked == [(loop.HELD_STOP[first_feedback], first_feedback + 1)]
    assert held["feedback"] == pytest.approx(fb_rises[first_feedback], abs=1e-12)
    assert held["reference_delay"] == pytest.approx(0.03e-9, abs=1e-12)


def fake_held(drift, calls):
    def held(c, p, deck, name, vctrl, first_feedback, steps=None):
        calls.append((vctrl, first_feedback))
        return {"feedback": 8.6e-9, "reference_delay": 30e-12, "drift": drift, "seconds": 1.0}

    return held


@pytest.mark.parametrize("drift", [4e-12, -4e-12])
def test_locked_start_newton_step(monkeypatch, drift):
    calls = []
    monkeypatch.setattr(loop, "held_run", fake_held(drift, calls))
    vctrl, feedback, delay, held_drift, seconds = loop.locked_start(corner(), preset(k_f=0.5))
    assert calls == [(0.35, loop.FIRST_FEEDBACK)]
    # a slow clock (feedback falling behind) needs a higher vctrl and brings its edges earlier
    assert vctrl - 0.35 == pytest.approx(drift / 4e-9 / 0.5)
    assert feedback - 8.6e-9 == pytest.approx(-8.6e-9 * drift / 4e-9)
    assert np.sign(vctrl - 0.35) == np.sign(drift)
    assert held_drift == drift and delay == 30e-12


@pytest.fixture
def stand_in_model(monkeypatch):
    """A stand-in for model.loop: a lag that halves every cycle towards the static offset. The
    parameters are the model's own."""
    seen = {}

    def step_response(p, lag_s, cycles):
        seen.update(p=p, lag=lag_s, cycles=cycles)
        return p.pump_offset + (lag_s - p.pump_offset) * 0.5 ** np.arange(cycles)

    package = types.ModuleType("model")
    model_loop = types.ModuleType("model.loop")
    model_loop.step_response = step_response
    package.loop = model_loop
    package.parameters = parameters
    monkeypatch.setitem(sys.modules, "model", package)
    monkeypatch.setitem(sys.modules, "model.loop", model_loop)
    return seen


def test_model_step_takes_the_fitted_filter(stand_in_model):
    # a C2 ten times its design value, as the circuit fault plants it, must reach the model
    slow = corner(rscale=1.2, cscale=1.2)
    errors = loop.model_step(slow, preset(), 76e-12, 50)
    p = stand_in_model["p"]
    assert stand_in_model["lag"] == 76e-12 and stand_in_model["cycles"] == 50
    assert (p.r, p.c1, p.c2) == (4.1e3, 88e-12, 45e-12)
    assert p.icp == 21e-6 and p.k_f == 0.6 and p.pump_offset == 6e-12
    assert errors.shape == (50,)
    assert errors[0] == pytest.approx(76e-12)


def test_model_step_of_the_wrong_length_fails(stand_in_model, monkeypatch):
    monkeypatch.setattr(sys.modules["model.loop"], "step_response", lambda p, lag, cycles: np.zeros(cycles - 1))
    with pytest.raises(SimulationError):
        loop.model_step(corner(), preset(), 76e-12, 50)


def test_settling_run_compares_with_the_model(stand_in_model, monkeypatch, tmp_path):
    offset = 6e-12
    measured = offset + 70e-12 * 0.5 ** np.arange(50)
    measured[3] += 7e-12
    reference = 10e-9 + 4e-9 * np.arange(51)
    time = np.arange(0.0, 215e-9, 0.5e-12)
    # fb with 10 ps linear edges, 6 ps from 20 to 80%
    fb = square(time, reference[:50] + measured, reference[:50] + measured + 1e-9)
    waves = {"time": time, "v(vctrl)": np.full(time.size, 0.35), "v(fb)": fb}

    monkeypatch.setattr(loop, "held_run", lambda *a, **k: {"feedback": 9e-9, "reference_delay": 30e-12, "seconds": 1.0})
    monkeypatch.setattr(loop, "simulate_raw", lambda *a, **k: (waves, 2.0))
    monkeypatch.setattr(loop, "settling_deck", lambda *a, **k: "")

    def edges(raw, name, vdd, rising=True):
        return reference if name == "v(ref)" else reference[:50] + measured

    monkeypatch.setattr(loop, "edges_of", edges)
    result = loop.settling_run(corner(folder=tmp_path), preset(offset=offset))
    assert result["start_error_ps"] == pytest.approx(76.0)
    assert result["step_ps"] == pytest.approx(70.0)
    assert result["step_error_pct"] == pytest.approx(10.0)
    assert result["phase_error_ps"] == pytest.approx(6.0, abs=1e-3)
    assert result["cpu_s"] == 3.0
    assert result["fb_rise_ps"] == pytest.approx(6.0, abs=0.05)


def test_settling_run_ends_past_its_last_compared_edge(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(loop, "held_run", lambda *a, **k: {"feedback": 9e-9, "reference_delay": 30e-12, "seconds": 1.0})

    def settling_deck(c, p, folder, edges, release, stop, vctrl, step=None):
        calls.append((edges, stop))
        return ""

    def simulate_raw(c, name, make_body, steps=None):
        make_body(steps[0])
        return {}, 2.0

    monkeypatch.setattr(loop, "settling_deck", settling_deck)
    monkeypatch.setattr(loop, "simulate_raw", simulate_raw)
    loop.settling_waves(corner(folder=tmp_path), preset(), loop.SETTLE_STEPS[0], cycles=50)
    (edges, stop), = calls
    assert edges.size == 50
    assert stop == pytest.approx(edges[-1] + loop.SETTLE_TAIL)
    assert 0 < loop.SETTLE_TAIL < loop.PERIOD / 4


STEP = 1e-12
T_I = 1 / 2.4e9
SENT = [9, 10, 9, 10, 10, 9, 10, 9, 10, 10, 9]


def square(time, rises, falls, vdd=0.7):
    """A logic wave that rises at each rise and falls at each fall, with 10 ps ramps."""
    level = np.zeros_like(time)
    for edges, sign in ((rises, 1), (falls, -1)):
        for t in edges:
            level += sign * np.clip((time - t) / 10e-12 + 0.5, 0, 1)
    return vdd * np.clip(level, 0, 1)


def locked_waves(counted=SENT, lag=40e-12, offset=6e-12, icp=21e-6, slow=1.0, lead_charge=1.0):
    """Waves of a locked run: feedback every 4 ns, a 40 ps lag for five cycles, then a 40 ps lead.

    The divider counts the moduli in counted while the bus shows those in SENT."""
    period = T_I * slow
    time = np.arange(0, 56e-9, STEP)
    clock = 0.5e-9 + period * np.arange(140)
    sent = [9, 10] + list(SENT)
    launch = 2 + np.concatenate(([0], np.cumsum([9, 10] + list(counted))))
    div_rise = clock[launch] + 40e-12
    div_fall = clock[launch[1:] - 2] + 40e-12
    # the DTC delays that the sent moduli ask for, so that an extra count moves feedback by T_I
    nominal = clock[2 + np.concatenate(([0], np.cumsum(sent)))] + 40e-12
    grid = nominal[2] + 0.45e-9 + 4e-9 * np.arange(11)
    feedback = div_rise[2:13] + grid - nominal[2:13]
    errors = np.where(np.arange(11) < 5, lag, -lag)
    reference = grid - errors
    value = np.array(sent)[np.searchsorted(div_rise + 1e-9, time, side="right").clip(max=len(sent) - 1)]
    current = np.zeros_like(time)
    for k in range(10):
        start = min(reference[k], feedback[k])
        width = abs(errors[k] - offset)
        scale = 1.0 if errors[k] > offset else -lead_charge
        current[(time >= start) & (time < start + width)] = scale * icp
    waves = {
        "time": time,
        "v(ref)": square(time, reference, reference + 2e-9),
        "v(fb)": square(time, feedback, feedback + 1.5e-9),
        "v(i)": square(time, clock, clock + period / 2),
        "v(div)": square(time, div_rise, div_fall),
        "@c.xfilter.c1[i]": np.zeros_like(time),
        "@c.xfilter.c2[i]": current,
        "i(vsupply)": np.full(time.size, -10e-3),
    }
    waves.update({f"v(m{b})": 0.7 * ((value >> b) & 1) for b in range(4)})
    return waves, reference[0] - 1e-12


def test_locked_figures_known_answer():
    waves, first = locked_waves()
    result = loop.locked_figures(waves, 0.7, preset(offset=6e-12), first)
    assert result["count_error"] == 0
    assert result["divider_miscounts"] == 0
    assert result["moduli_sum"] == 96
    assert result["correction_sign"] == 1
    assert result["power_mw"] == pytest.approx(7.0)
    assert abs(result["drift_ps"]) < 0.01
    assert result["errors_ps"][:5] == pytest.approx([40] * 5, abs=0.01)
    assert result["errors_ps"][5:10] == pytest.approx([-40] * 5, abs=0.01)
    assert result["charges_fc"][0] == pytest.approx(21e-6 * 5 * 34e-12 * 1e15, rel=0.01)


def test_locked_figures_catch_a_divider_that_counts_one_more():
    counted = list(SENT)
    counted[3] += 1
    waves, first = locked_waves(counted=counted)
    result = loop.locked_figures(waves, 0.7, preset(offset=6e-12), first)
    assert result["count_error"] == 1
    assert result["divider_miscounts"] == 1
    assert result["moduli_sum"] == 96


def test_locked_figures_catch_a_weak_down_side():
    waves, first = locked_waves(lead_charge=0.4)
    assert loop.locked_figures(waves, 0.7, preset(offset=6e-12), first)["correction_sign"] == 0
    waves, first = locked_waves(lead_charge=-1.0)
    assert loop.locked_figures(waves, 0.7, preset(offset=6e-12), first)["correction_sign"] == -1


def test_locked_figures_refuse_a_start_out_of_lock():
    waves, first = locked_waves(slow=1.0002)
    result = loop.locked_figures(waves, 0.7, preset(offset=6e-12), first)
    assert result["drift_ps"] == pytest.approx(9.6 * T_I * 0.0002 * 1e12, rel=0.05)
    assert result["correction_sign"] <= 0


def test_locked_figures_fail_on_an_undecided_modulus():
    waves, first = locked_waves()
    waves["v(m2)"] = np.full(waves["time"].size, 0.35)
    with pytest.raises(Exception):
        loop.locked_figures(waves, 0.7, preset(offset=6e-12), first)


def test_transistor_deck_writes_each_attempt(compiled, tmp_path):
    edges = loop.reference_edges(1e-9, 3)
    for step, xtrtol in loop.TRANSISTOR_ATTEMPTS:
        text = loop.transistor_deck(corner(folder=tmp_path), preset(), tmp_path / "deck", edges, 7e-9, 6.5e-9, 0.35,
                                    step=(step, xtrtol))
        assert f".tran 1p 6.500000e-09 0 {step:.3g}\n" in text
        assert f"set xtrtol={xtrtol}\nrun" in text


@pytest.mark.parametrize("deck, attempts", [(loop.transistor_deck, loop.TRANSISTOR_ATTEMPTS), (loop.settling_deck, loop.SETTLE_STEPS)])
def test_xtrtol_acts_over_a_loose_trtol(compiled, tmp_path, deck, attempts):
    # ngspice applies xtrtol only where the deck's trtol is above 1, and the start-up file sets 1
    edges = loop.reference_edges(1e-9, 3)
    for step, xtrtol in attempts:
        text = deck(corner(folder=tmp_path), preset(), tmp_path / "deck", edges, 7e-9, 6.5e-9, 0.35, step=(step, xtrtol))
        options = re.search(r"^\.options (.*)$", text, re.M).group(1)
        assert int(re.search(r"\btrtol=(\d+)", options).group(1)) > 1
        assert f"set xtrtol={xtrtol}\nrun" in text
    xtrtols = [x for _, x in attempts]
    assert xtrtols[0] > 1 and xtrtols[-1] == 1
    assert all(later <= earlier for earlier, later in zip(xtrtols, xtrtols[1:]))


def test_stalled_run_walks_the_attempts_in_order(monkeypatch, tmp_path):
    tried = []

    def stalls(corner, name, body):
        tried.append(body)
        raise SimulationError(f"{name}: doAnalyses: TRAN:  Timestep too small; time = 1e-08")

    monkeypatch.setattr(loop.spice, "simulate", stalls)
    with pytest.raises(SimulationError, match="Timestep too small"):
        loop.simulate_raw(corner(folder=tmp_path), "locked", lambda step: step)
    assert tried == list(loop.TRANSISTOR_ATTEMPTS)
    assert tried[0] == (3e-12, 2) and all(x == 1 for _, x in tried[1:])
    assert loop.attempt_text((3e-12, 2)) == "a 3 ps largest step with trtol 2"
    assert loop.attempt_text(20e-12) == "a 20 ps largest step"


def test_other_errors_are_not_retried(monkeypatch, tmp_path):
    tried = []

    def fails(corner, name, body):
        tried.append(body)
        raise SimulationError(f"{name}: ngspice exit code 1")

    monkeypatch.setattr(loop.spice, "simulate", fails)
    with pytest.raises(SimulationError, match="exit code"):
        loop.simulate_raw(corner(folder=tmp_path), "locked", lambda step: step)
    assert len(tried) == 1


def stalling_simulator(stalls, tried):
    """spice.simulate standing in for ngspice: a deck stalls when its name and attempt are in
    stalls, and every run writes a log with 2 s of analysis time."""

    def simulate(corner, name, body):
        tried.append((name, body))
        folder = corner.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text("Total analysis time (seconds) = 2\n")
        (folder / "wave.raw").write_text("")
        if (name, body) in stalls:
            raise SimulationError(f"{name}: doAnalyses: TRAN:  Timestep too small; time = 8.4e-09")

    return simulate


def fake_waves(corner, name):
    return {"time": np.array([0.0, 1e-9]), "v(fb)": np.zeros(2), "v(i)": np.zeros(2)}


@pytest.mark.parametrize("stalls_in", ["locked_held", "locked"])
def test_held_and_locked_runs_share_each_attempt(monkeypatch, tmp_path, stalls_in):
    tried = []
    first, second = loop.TRANSISTOR_ATTEMPTS[:2]
    monkeypatch.setattr(loop.spice, "simulate", stalling_simulator({(stalls_in, first)}, tried))
    monkeypatch.setattr(loop.spice, "read_raw", lambda path: fake_waves(None, None))
    monkeypatch.setattr(loop, "transistor_deck", lambda *a, step, **k: step)
    monkeypatch.setattr(loop, "edges_of", lambda raw, name, vdd, rising=True: np.array([1e-9, 5e-9, 8.6e-9]))
    monkeypatch.setattr(loop.measure, "drift_per_cycle", lambda *a: 0.0)
    c = corner(folder=tmp_path)
    (raw, first_edge, vctrl, drift), seconds = loop.shared_attempts(
        "locked", loop.TRANSISTOR_ATTEMPTS, lambda attempt: loop.locked_waves(c, preset(), attempt)
    )
    names = [name for name, _ in tried]
    attempts = [body for _, body in tried]
    if stalls_in == "locked_held":
        assert names == ["locked_held", "locked_held", "locked"]
        assert attempts == [first, second, second]
    else:
        assert names == ["locked_held", "locked", "locked_held", "locked"]
        assert attempts == [first, first, second, second]
    # every attempt's analysis time counts, the stalled ones too
    assert seconds == 2.0 * len(tried)


def test_settling_pair_shares_each_step(monkeypatch, tmp_path):
    tried = []
    monkeypatch.setattr(loop.spice, "simulate", stalling_simulator({("settle", loop.SETTLE_STEPS[0])}, tried))
    monkeypatch.setattr(loop.spice, "read_raw", lambda path: fake_waves(None, None))
    monkeypatch.setattr(loop, "settling_deck", lambda *a, step, **k: step)
    monkeypatch.setattr(loop, "edges_of", lambda raw, name, vdd, rising=True: np.array([1e-9, 5e-9]))
    monkeypatch.setattr(loop.measure, "drift_per_cycle", lambda *a: 0.0)
    c = corner(folder=tmp_path)
    _, seconds = loop.shared_attempts("settle", loop.SETTLE_STEPS, lambda step: loop.settling_waves(c, preset(), step))
    first, second = loop.SETTLE_STEPS[:2]
    assert tried == [("settle_held", first), ("settle", first), ("settle_held", second), ("settle", second)]
    assert seconds == 8.0


def test_pair_stalled_at_every_attempt_fails_with_its_seconds(monkeypatch, tmp_path):
    tried = []
    stalls = {("locked", attempt) for attempt in loop.TRANSISTOR_ATTEMPTS}
    monkeypatch.setattr(loop.spice, "simulate", stalling_simulator(stalls, tried))
    monkeypatch.setattr(loop.spice, "read_raw", lambda path: fake_waves(None, None))
    monkeypatch.setattr(loop, "transistor_deck", lambda *a, step, **k: step)
    monkeypatch.setattr(loop, "edges_of", lambda raw, name, vdd, rising=True: np.array([1e-9, 5e-9, 8.6e-9]))
    monkeypatch.setattr(loop.measure, "drift_per_cycle", lambda *a: 0.0)
    c = corner(folder=tmp_path)
    with pytest.raises(SimulationError, match="Timestep too small") as failure:
        loop.shared_attempts("locked", loop.TRANSISTOR_ATTEMPTS, lambda attempt: loop.locked_waves(c, preset(), attempt))
    assert len(tried) == 2 * len(loop.TRANSISTOR_ATTEMPTS)
    assert failure.value.seconds == 2.0 * len(tried)


def test_pair_does_not_retry_other_errors(monkeypatch, tmp_path):
    calls = []

    def fails(attempt):
        calls.append(attempt)
        raise SimulationError("locked: ngspice exit code 1")

    with pytest.raises(SimulationError, match="exit code"):
        loop.shared_attempts("locked", loop.TRANSISTOR_ATTEMPTS, fails)
    assert calls == [loop.TRANSISTOR_ATTEMPTS[0]]


def test_presets_take_the_filter_from_its_ac_fit(monkeypatch):
    point = {"ratio": 9.6, "band": 4, "table": [(0.2, 2.2e9), (0.5, 2.6e9)], "vctrl": 0.35, "k_f": 0.7}
    monkeypatch.setattr(loop.blocks, "tuning_point", lambda c, mid, ratio: dict(point))
    monkeypatch.setattr(loop.blocks, "pump_currents", lambda c, values: [[8e-6 * 1.155**k for k in range(8)]])
    monkeypatch.setattr(loop.blocks, "dtc_steps", lambda c: (1.8e-12, 60e-12, 100e-12))
    monkeypatch.setattr(loop.blocks, "mmd_delay", lambda c, f: 37e-12)
    asked = {}

    def pump_offset(c, code, vctrl, lead):
        asked.update(code=code, vctrl=vctrl, lead=lead)
        return 3e-12, 10e-12

    monkeypatch.setattr(loop.blocks, "pump_offset", pump_offset)
    fitted = (4.1e3, 88e-12, 45e-12)
    monkeypatch.setattr(
        loop.blocks, "filter_admittance", lambda c: loop.blocks.filter_model(*fitted, loop.blocks.FILTER_FREQUENCIES)
    )
    found = loop.presets(corner())
    assert found.filter_values == pytest.approx(fitted, rel=1e-6)
    assert (found.band, found.vctrl, found.k_f, found.mmd_delay, found.pump_offset) == (4, 0.35, 0.7, 37e-12, 3e-12)
    # the offset deck's feedback source leads by the DTC's delay at its fixed code
    assert found.fb_rise == 10e-12 and asked["lead"] == pytest.approx(100e-12 + loop.blocks.OFFSET_DTC_CODE * 1.8e-12)
    assert (asked["code"], asked["vctrl"]) == (found.icp_code, 0.35)
    assert found.gain == round(1 / 2.4e9 / 1.8e-12)


@pytest.mark.parametrize("deck", [loop.transistor_deck, loop.settling_deck])
def test_nets_between_blocks_carry_a_wire_load(compiled, tmp_path, deck):
    text = deck_text(deck, tmp_path)
    nets = ["fb", "up", "dn", "early", "in_window", "vmid", "vlo", "vhi", "ibp_cp"]
    if deck is loop.transistor_deck:
        nets += ["ck", "ckb", "i", "q", "ib", "qb", "div"]
    for net in nets:
        assert re.search(rf"^C\w* {net} 0 \{{cwire\}}$", text, re.M), net


def test_transistor_deck_carries_the_monitor_off_on_the_bias_output(compiled, tmp_path):
    text = deck_text(loop.transistor_deck, tmp_path)
    assert f"Xmonitor i q ib qb {' '.join(['0'] * 11)} ibn_smp monitor_smp monitor_hit VDD 0 monitor_fe" in text
    for net in ["monitor_smp", "monitor_hit"]:
        assert f"Cpin_{net} {net} 0 {{1f*cscale}}" in text
    assert "Nibn_smp" not in text
    assert "monitor_stub" not in text


def test_settling_deck_keeps_the_sampler_diode(compiled, tmp_path):
    text = deck_text(loop.settling_deck, tmp_path)
    assert "Nibn_smp ibn_smp ibn_smp VDD VDD pmos_lvt l=40n nfin=4" in text
    assert "monitor_fe" not in text
