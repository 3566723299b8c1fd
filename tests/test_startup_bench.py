import re

import numpy as np
import pytest

from benches import measure, spice, startup
from benches.measure import MeasurementError
from benches.spice import SimulationError
from tests.test_div2_check import write_raw

VDD = 0.7
STOP = 2.4e-9


def clock(frequency, start=0.0, stop=STOP, swing=VDD, step=1e-12):
    """A square wave with 10 ps edges that starts running at start and sits low before it."""
    time = np.arange(0.0, stop + step / 2, step)
    phase = (time - start) * frequency % 1.0
    wave = np.where(phase < 0.5, swing, 0.0)
    wave = np.convolve(wave, np.ones(10) / 10, mode="same")
    wave[time < start] = 0.0
    return time, wave


def test_rises_between_known_answer():
    time, wave = clock(5e9)
    assert measure.rises_between(time, wave, VDD / 2, 1.0e-9, 2.0e-9) == 5
    assert measure.rises_between(time, wave, VDD / 2, 1.0e-9, 1.4e-9) == 2


@pytest.mark.parametrize("start, stop", [(-1e-9, 1e-9), (1e-9, 3e-9), (2e-9, 1e-9)])
def test_rises_between_window_outside_fails(start, stop):
    time, wave = clock(5e9)
    with pytest.raises(MeasurementError):
        measure.rises_between(time, wave, VDD / 2, start, stop)


def test_running_clock_known_answer():
    runs, rises = startup.running(*clock(4.8e9), VDD, STOP)
    assert runs and rises == 4


def test_running_counts_a_clock_at_half_speed():
    runs, rises = startup.running(*clock(2.4e9), VDD, STOP)
    assert rises == 2 and not runs


def test_stopped_and_late_clocks_are_not_running():
    time, _ = clock(4.8e9)
    assert startup.running(time, np.zeros_like(time), VDD, STOP) == (False, 0)
    assert startup.running(*clock(4.8e9, start=STOP - 0.35e-9), VDD, STOP) == (False, 2)


def test_small_swing_is_not_running():
    runs, rises = startup.running(*clock(4.8e9, swing=0.3 * VDD), VDD, STOP)
    assert rises == 0 and not runs


def test_running_garbled_fails():
    time, wave = clock(4.8e9)
    wave[100] = np.nan
    with pytest.raises(MeasurementError):
        startup.running(time, wave, VDD, STOP)
    with pytest.raises(MeasurementError):
        startup.running(time[:-400], clock(4.8e9)[1][:-400], VDD, STOP)
    with pytest.raises(MeasurementError):
        startup.running(*clock(4.8e9), 0.0, STOP)


def fake_deck(tmp_path, waves, calls):
    """A run_deck that writes ck for each call in turn, or raises where the wave is an error."""

    def run_deck(corner, name, deck, params=None, measures=(), seed=None):
        calls.append(dict(params, name=name, seed=seed))
        wave = waves[len(calls) - 1]
        if isinstance(wave, Exception):
            raise wave
        folder = corner.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        write_raw(folder / "ck.raw", {"time": wave[0], "v(ck)": wave[1]})
        return {"rest_highest": wave[2]}

    return run_deck


def test_seed_run_reads_running_and_a_watchdog_rest(monkeypatch, tmp_path):
    corner = spice.local_corner("tt", folder=tmp_path)
    stop = startup.RAMP + startup.RUN
    calls = []
    monkeypatch.setattr(spice, "run_deck", fake_deck(tmp_path, [(*clock(4.8e9, stop=stop), 0.1)], calls))
    record = startup.seed_run(corner, "top", {"band": 0, "vctrl": 0.5}, ("ramp", 1), 3)
    assert record["running"] and record["restarted"] and record["seed"] == 3
    assert calls[0]["supply_ramp"] == 1 and calls[0]["stop"] == f"{stop:.4g}" and calls[0]["seed"] == 3


def test_seed_run_runs_a_stalled_deck_again_at_the_finer_step(monkeypatch, tmp_path):
    corner = spice.local_corner("tt", folder=tmp_path)
    stop = startup.RELEASE + startup.RUN
    time, _ = clock(4.8e9, stop=stop)
    stall = SimulationError("startup_top_enable_seed1: doAnalyses: TRAN:  Timestep too small")
    calls = []
    monkeypatch.setattr(spice, "run_deck", fake_deck(tmp_path, [stall, (time, np.zeros_like(time), -VDD / 2)], calls))
    record = startup.seed_run(corner, "top", {"band": 0, "vctrl": 0.5}, ("enable", 0), 1)
    assert [c["step"] for c in calls] == list(startup.STEPS)
    assert not record["running"] and not record["restarted"]


def test_seed_run_other_errors_fail(monkeypatch, tmp_path):
    corner = spice.local_corner("tt", folder=tmp_path)
    calls = []
    error = SimulationError("startup_top_enable_seed1: no value for rest_highest")
    monkeypatch.setattr(spice, "run_deck", fake_deck(tmp_path, [error], calls))
    with pytest.raises(SimulationError, match="rest_highest"):
        startup.seed_run(corner, "top", {"band": 0, "vctrl": 0.5}, ("enable", 0), 1)
    assert len(calls) == 1


def test_seed_run_short_raw_fails(monkeypatch, tmp_path):
    corner = spice.local_corner("tt", folder=tmp_path)
    calls = []
    monkeypatch.setattr(spice, "run_deck", fake_deck(tmp_path, [(*clock(4.8e9, stop=1e-9), -VDD / 2)], calls))
    with pytest.raises(SimulationError, match="window"):
        startup.seed_run(corner, "top", {"band": 0, "vctrl": 0.5}, ("enable", 0), 1)


def test_figures_count_each_stopped_seed(monkeypatch, tmp_path):
    corner = spice.local_corner("tt", folder=tmp_path)
    found = {"top": {"band": 0, "vctrl": 0.5}, "2p4": {"band": 4, "vctrl": 0.34}}
    stopped = {("top", "ramp", 5), ("2p4", "enable", 2), ("2p4", "enable", 7)}

    def seed_run(corner, case, point, mode, seed):
        return {"case": case, "mode": mode[0], "seed": seed, "rises": 0,
                "running": (case, mode[0], seed) not in stopped, "restarted": seed == 1}

    monkeypatch.setattr(startup, "points", lambda c: found)
    monkeypatch.setattr(startup, "seed_run", seed_run)
    out = startup.figures(corner)
    assert out["stopped_seeds"] == 3
    assert out["stopped_ramp_top"] == 1 and out["stopped_enable_2p4"] == 2
    assert out["stopped_enable_top"] == 0 and out["stopped_ramp_2p4"] == 0
    assert out["restarts"] == 4 and out["band_2p4"] == 4


def test_deck_mismatches_every_device_and_the_ring():
    deck = (spice.DECKS / "startup.sp").read_text()
    devices = [line for line in deck.splitlines() if line[:1] == "N"]
    assert devices and all("delvtrand={sigvt*agauss(0,1,1)}" in line for line in devices)
    instances = [line for line in deck.splitlines() if line[:1] == "X"]
    assert all("sigvt={sigvt}" in line for line in instances)
    vco = next(line for line in instances if " vco " in line)
    assert "sigvt={sigvt}" in vco
    assert not re.search(r"^\.ic\b", deck, re.M | re.I)
