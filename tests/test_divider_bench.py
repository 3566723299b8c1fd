import re

import numpy as np
import pytest

from benches import divider, measure, spice
from benches.measure import MeasurementError
from benches.spice import SimulationError

PERIOD = 416.667e-12


def quadrature(cycles=3, shifts=(0.0, 0.0, 0.0, 0.0), start=1e-9):
    """Rising edges of I, Q, IB and QB a quarter period apart, each phase moved by its shift."""
    base = start + PERIOD * np.arange(cycles + 1)
    return [base + k * PERIOD / 4 + shift for k, shift in enumerate(shifts)]


def printed(rises, falls):
    """Values as a divider run prints them, phy_<phase>_<rise|fall>_<k>."""
    values = {}
    for phase, r, f in zip(divider.PHASES, rises, falls):
        for k, (t_rise, t_fall) in enumerate(zip(r, f), start=1):
            values[f"phy_{phase}_rise_{k}"] = float(t_rise)
            values[f"phy_{phase}_fall_{k}"] = float(t_fall)
    return values


def test_quadrature_errors_known_answer():
    errors = measure.quadrature_errors(*quadrature(shifts=(0.0, 2e-12, 0.0, 0.0)))
    assert errors == pytest.approx([2e-12, -2e-12, 0.0, 0.0], abs=1e-16)


def test_quadrature_errors_sign_follows_the_late_phase():
    errors = measure.quadrature_errors(*quadrature(shifts=(0.0, 0.0, -1.5e-12, 0.0)))
    assert errors == pytest.approx([0.0, -1.5e-12, 1.5e-12, 0.0], abs=1e-16)


def test_quadrature_errors_exact_quadrature_reads_zero():
    assert measure.quadrature_errors(*quadrature()) == pytest.approx([0.0] * 4, abs=1e-16)


def test_quadrature_errors_swapped_phases_fail():
    i, q, ib, qb = quadrature()
    with pytest.raises(MeasurementError):
        measure.quadrature_errors(i, qb, ib, q)
    with pytest.raises(MeasurementError):
        measure.quadrature_errors(i, ib, q, qb)


def test_quadrature_errors_missing_edge_fails():
    i, q, ib, qb = quadrature()
    with pytest.raises(MeasurementError):
        measure.quadrature_errors(i, np.delete(q, 1), ib, qb)
    with pytest.raises(MeasurementError):
        measure.quadrature_errors(i[:1], q, ib, qb)


def test_duty_from_edges_known_answer_and_inversion():
    rises = 1e-9 + PERIOD * np.arange(4)
    falls = rises + 0.25 * PERIOD
    assert measure.duty_from_edges(rises, falls) == pytest.approx(0.25, abs=1e-9)
    assert measure.duty_from_edges(falls, rises[1:]) == pytest.approx(0.75, abs=1e-9)


def test_duty_from_edges_garbled_fails():
    rises = 1e-9 + PERIOD * np.arange(4)
    with pytest.raises(MeasurementError):
        measure.duty_from_edges(rises, rises[:1] + 0.5 * PERIOD)
    with pytest.raises(MeasurementError):
        measure.duty_from_edges(rises, np.sort(np.concatenate([rises + 0.2 * PERIOD, rises + 0.4 * PERIOD])))
    with pytest.raises(MeasurementError):
        measure.duty_from_edges(rises[:1], rises)


def test_extreme_unequal_values_in_both_orders():
    low = {"iq_error_ps": 0.5, "duty_min_pct": 49.1, "seed": 1}
    high = {"iq_error_ps": 2.5, "duty_min_pct": 49.9, "seed": 2}
    for records in ([low, high], [high, low]):
        assert measure.extreme(records, "iq_error_ps", max) == (2.5, high)
        assert measure.extreme(records, "duty_min_pct", min) == (49.1, low)


def test_extreme_empty_or_not_finite_fails():
    with pytest.raises(MeasurementError):
        measure.extreme([], "iq_error_ps", max)
    with pytest.raises(MeasurementError):
        measure.extreme([{"iq_error_ps": float("nan")}], "iq_error_ps", max)


def test_edge_times_missing_or_garbled_fails():
    values = {"phy_i_rise_1": 1e-9, "phy_i_rise_2": 1.4e-9}
    assert measure.edge_times(values, "phy_i_rise", 2) == pytest.approx([1e-9, 1.4e-9])
    with pytest.raises(MeasurementError):
        measure.edge_times(values, "phy_i_rise", 3)
    with pytest.raises(MeasurementError):
        measure.edge_times({"phy_i_rise_1": 1.4e-9, "phy_i_rise_2": 1e-9}, "phy_i_rise", 2)
    with pytest.raises(MeasurementError):
        measure.edge_times({"phy_i_rise_1": 0.0, "phy_i_rise_2": 1e-9}, "phy_i_rise", 2)


def test_seed_figures_known_answer():
    rises = quadrature(cycles=divider.CYCLES, shifts=(0.0, 1.5e-12, 0.0, 0.0))
    falls = [r + 0.49 * PERIOD for r in rises]
    falls[1] = rises[1] + 0.52 * PERIOD
    found = divider.seed_figures(printed(rises, falls))
    assert found["iq_error_ps"] == pytest.approx(1.5, abs=1e-3)
    assert found["spacing_errors_ps"][0] == pytest.approx(1.5, abs=1e-3)
    assert found["duty_min_pct"] == pytest.approx(49.0, abs=1e-6)
    assert found["duty_max_pct"] == pytest.approx(52.0, abs=1e-6)
    assert found["frequency_hz"] == pytest.approx(1 / PERIOD, rel=1e-9)


def test_seed_figures_missing_edge_fails():
    rises = quadrature(cycles=divider.CYCLES)
    values = printed(rises, [r + PERIOD / 2 for r in rises])
    del values[f"phy_qb_fall_{divider.CYCLES + 1}"]
    with pytest.raises(MeasurementError):
        divider.seed_figures(values)


def off_frequency_runs(monkeypatch, shifts):
    """A run_deck whose I period is the channel's stretched by each shift in turn, recording vctrl."""
    seen = []

    def run_deck(corner, name, deck, params=None, measures=(), seed=None):
        shift = shifts[len(seen)]
        seen.append(float(params["vctrl"]))
        rises = [(r - 1e-9) * (1 + shift) + 1e-9 for r in quadrature(cycles=divider.CYCLES)]
        period = PERIOD * (1 + shift)
        return printed(rises, [r + period / 2 for r in rises])

    monkeypatch.setattr(spice, "run_deck", run_deck)
    return seen


def test_seed_run_on_frequency_runs_once(monkeypatch, tmp_path):
    seen = off_frequency_runs(monkeypatch, [0.004])
    corner = spice.local_corner("tt", folder=tmp_path)
    point = {"ratio": 9.6, "band": 4, "vctrl": 0.34, "k_f": 0.7}
    found = divider.seed_run(corner, point, "", 1)
    assert seen == [0.34] and not found["retuned"] and found["iq_error_ps"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("shift", [0.02, -0.02])
def test_seed_run_retunes_by_the_local_gain(monkeypatch, tmp_path, shift):
    seen = off_frequency_runs(monkeypatch, [shift, 0.0])
    corner = spice.local_corner("tt", folder=tmp_path)
    point = {"ratio": 9.6, "band": 4, "vctrl": 0.34, "k_f": 0.7}
    found = divider.seed_run(corner, point, "", 1)
    # a period stretched by shift is a frequency off by 1 / (1 + shift) - 1
    offset = 1 / (1 + shift) - 1
    assert found["retuned"] and len(seen) == 2
    assert seen[1] == pytest.approx(0.34 - offset / 0.7, abs=2e-6)
    assert found["vctrl"] == pytest.approx(seen[1], abs=2e-6)


def test_seed_run_still_off_after_the_retune_fails(monkeypatch, tmp_path):
    off_frequency_runs(monkeypatch, [0.03, 0.015])
    corner = spice.local_corner("tt", folder=tmp_path)
    point = {"ratio": 9.6, "band": 4, "vctrl": 0.34, "k_f": 0.5}
    with pytest.raises(SimulationError, match="retuned: I at"):
        divider.seed_run(corner, point, "", 1)


def subcircuit(name):
    text = (spice.ROOT / "circuits" / f"{name}.sp").read_text()
    return re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S).group(0)


def devices(text, names):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in names:
            found[fields[0]] = " ".join(f for f in fields[1:] if not f.startswith("delvtrand"))
    return found


def test_clock_dummy_copies_the_mmd_clock_input():
    names = ["Ninput_p", "Ninput_n", "Nbuffer_p", "Nbuffer_n"]
    mmd = devices(subcircuit("mmd"), names)
    dummy = devices(subcircuit("clock_dummy"), names)
    assert len(mmd) == len(names)
    assert {k: v.replace(" clk ", " in ") for k, v in mmd.items()} == dummy


def test_deck_buffers_invert_onto_the_phy_pins():
    deck = (spice.DECKS / "divider.sp").read_text()
    buffers = dict(re.findall(r"^Xbuffer_\w+ (\w+) (\w+) VDD VSS buffer", deck, re.M))
    assert buffers == {"i": "phy_ib", "q": "phy_qb", "ib": "phy_i", "qb": "phy_q"}


def test_doubled_wires_run_the_judged_channel_alone(tmp_path):
    nominal = spice.local_corner("ss", folder=tmp_path / "nominal")
    doubled = spice.local_corner("ss", folder=tmp_path / "doubled", cwire=3e-16)
    assert divider.channels(nominal) == divider.CHANNELS
    assert divider.channels(doubled) == divider.CHANNELS[:1] and divider.CHANNELS[0][0] == 9.6
