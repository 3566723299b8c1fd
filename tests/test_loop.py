import sys
import types
from dataclasses import dataclass

import numpy as np
import pytest

from benches import loop
from benches.spice import Corner, SimulationError
from model import parameters


def corner(rscale=1.0, cscale=1.0, vdd=0.7, folder=None):
    return Corner("tt", "tt", vdd, 25, rscale, cscale, 1.5e-16, None, None, folder)


def preset(vctrl=0.35, k_f=0.6, offset=6e-12):
    return loop.Preset(
        band=4, table=[(0.2, 2.2e9), (0.35, 2.4e9), (0.5, 2.6e9)], vctrl=vctrl, k_f=k_f, icp_code=2,
        icp=21e-6, icp_target=20e-6, pump_offset=offset, lsb=1.8e-12, coarse=70e-12, code0_delay=100e-12,
        mmd_delay=40e-12, gain=231, coarse_step=39,
    )


def test_band_and_trim_lines():
    assert "Vband0 band0 0 {vdd}" in loop.band_lines(5)
    assert "Vband1 band1 0 {0}" in loop.band_lines(5)
    assert "Vband2 band2 0 {vdd}" in loop.band_lines(5)
    assert "Vicp2 icp2 0 {vdd}" in loop.icp_lines(4)
    assert "Vicp0 icp0 0 {0}" in loop.icp_lines(4)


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


def fake_held(drift, calls):
    def held(c, p, deck, name, vctrl, first_feedback):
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


def test_model_step_from_the_corner(stand_in_model):
    slow = corner(rscale=1.2, cscale=1.2)
    errors = loop.model_step(slow, preset(), 76e-12, 50)
    p = stand_in_model["p"]
    assert stand_in_model["lag"] == 76e-12 and stand_in_model["cycles"] == 50
    assert p.r == pytest.approx(4.8e3)
    assert p.c1 == pytest.approx(108e-12)
    assert p.c2 == pytest.approx(5.4e-12)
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
    waves = {"time": np.array([0.0, 1.0]), "v(vctrl)": np.array([0.35, 0.35])}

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
