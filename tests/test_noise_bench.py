import math
import re

import numpy as np
import pytest

from benches import noise, spice
from benches.measure import MeasurementError
from model.noise import BOLTZMANN

PERIOD = 208e-12


def kicked_edges(kicks, steps, count=120, first=1e-9):
    """Edges of a clean oscillator whose phase steps at each kick."""
    edges = first + PERIOD * np.arange(count)
    for (_, time), step in zip(kicks, steps):
        edges[edges > time + 0.3 * PERIOD] += step
    return edges


def test_kick_steps_read_known_steps_of_both_signs():
    kicks = [("p1", 3e-9 + 0.37 * PERIOD), ("top", 4.5e-9 + 0.81 * PERIOD), ("n1", 6e-9 + 0.05 * PERIOD)]
    steps = [0.1e-12, -0.05e-12, 0.02e-12]
    reference = kicked_edges(kicks, [0, 0, 0])
    # a slow drift common to both runs must cancel
    drift = 1e-3 * (reference - reference[0]) ** 2 / 1e-9
    reference, shifts = noise.edge_shifts(kicked_edges(kicks, steps) + drift, reference + drift)
    assert noise.kick_steps(reference, shifts, kicks, 8e-9) == pytest.approx(steps, abs=1e-19)
    swapped = noise.edge_shifts(kicked_edges(kicks, [-s for s in steps]), kicked_edges(kicks, [0, 0, 0]))
    assert noise.kick_steps(*swapped, kicks, 8e-9) == pytest.approx([-s for s in steps], abs=1e-19)


def test_kick_steps_fail_on_unpaired_edges_or_close_kicks():
    kicks = [("p1", 3e-9)]
    edges = kicked_edges(kicks, [0.0])
    with pytest.raises(MeasurementError):
        noise.edge_shifts(np.delete(edges, 30), edges)
    reference, shifts = noise.edge_shifts(edges, edges)
    with pytest.raises(MeasurementError):
        noise.kick_steps(reference, shifts, [("p1", 3e-9), ("n1", 3e-9 + 0.8 * PERIOD)], 5e-9)


def test_drift_rate_of_a_held_current():
    reference = 1e-9 + PERIOD * np.arange(60)
    rate = -2e-3
    shifts = np.where(reference > 4e-9, rate * (reference - 4e-9), 0.0)
    assert noise.drift_rate(reference, shifts, 4e-9, 9e-9) == pytest.approx(rate, rel=1e-9)
    assert noise.drift_rate(reference, -shifts, 4e-9, 9e-9) == pytest.approx(-rate, rel=1e-9)
    with pytest.raises(MeasurementError):
        noise.drift_rate(reference, shifts, 4e-9, 4.4e-9)


def test_kick_phases_after_the_last_reference_edge():
    reference = 1e-9 + PERIOD * np.arange(10)
    phases = noise.kick_phases(reference, [("p1", 1e-9 + 3.25 * PERIOD), ("n1", 1e-9 + 5.9 * PERIOD)], PERIOD)
    assert phases == pytest.approx([0.25, 0.9])
    with pytest.raises(MeasurementError):
        noise.kick_phases(reference, [("p1", 0.5e-9)], PERIOD)


def test_fourier_fit_recovers_a_known_sensitivity():
    rng = np.random.default_rng(3)
    phases = rng.uniform(0, 1, 24)
    truth = 0.2 + np.cos(2 * np.pi * phases) - 0.3 * np.sin(6 * np.pi * phases)
    coefficients = noise.fourier_fit(phases, truth)
    assert coefficients[0] == pytest.approx(0.2, abs=1e-9)
    grid = np.linspace(0, 1, 50)
    expected = 0.2 + np.cos(2 * np.pi * grid) - 0.3 * np.sin(6 * np.pi * grid)
    assert noise.fourier_value(coefficients, grid) == pytest.approx(expected, abs=1e-9)
    with pytest.raises(MeasurementError):
        noise.fourier_fit(phases[:5], truth[:5])


def test_split_noise_of_a_known_spectrum():
    white, flicker = 2e-24, 3e-19
    low = white + flicker / noise.NOISE_LOW_HZ
    high = white + flicker / noise.NOISE_HIGH_HZ
    assert noise.split_noise(low, high) == pytest.approx((white, flicker), rel=1e-9)
    assert noise.split_noise(high, high) == pytest.approx((high, 0.0))
    with pytest.raises(MeasurementError):
        noise.split_noise(float("nan"), high)
    with pytest.raises(MeasurementError):
        noise.split_noise(-1.0, high)


def ramp(time, start, stop, vdd, rising):
    level = np.clip((time - start) / (stop - start), 0, 1)
    return vdd * (level if rising else 1 - level)


def test_edge_path_follows_crossings_in_order():
    vdd = 0.7
    time = np.linspace(0, 100e-12, 1001)
    waves = {"a": ramp(time, 10e-12, 30e-12, vdd, True), "b": ramp(time, 25e-12, 45e-12, vdd, False)}
    rows = noise.edge_path(time, waves, ["a", "b"], vdd, 0.0)
    assert [r["rising"] for r in rows] == [True, False]
    assert rows[0]["time"] == pytest.approx(20e-12, abs=1e-15)
    assert rows[1]["time"] == pytest.approx(35e-12, abs=1e-15)
    assert rows[0]["window"] == pytest.approx(8e-12, abs=1e-15)
    assert rows[0]["slope"] == pytest.approx(vdd / 20e-12, rel=1e-3)
    with pytest.raises(MeasurementError):
        noise.edge_path(time, waves, ["b", "a"], vdd, 0.0)


def edge_values(white, flicker, currents, conductance):
    values = {}
    for k, current in enumerate(currents):
        values[f"edge_{k}_low"] = white + flicker / noise.NOISE_LOW_HZ
        values[f"edge_{k}_high"] = white + flicker / noise.NOISE_HIGH_HZ
        values[f"edge_{k}_current"] = current
        values[f"edge_{k}_conductance"] = conductance
    return values


def test_edge_jitter_of_nets_driven_by_current_sources():
    rows = [{"net": "a", "window": 10e-12, "slope": 2e10}, {"net": "b", "window": 20e-12, "slope": 4e10}]
    white, flicker, capacitance = 4e-23, 1e-17, 2e-15
    charging = [capacitance * 2e10, capacitance * 4e10]
    # the sign of a held net's current follows the edge's direction and must not matter
    jitter, slow = noise.edge_jitter(rows, edge_values(white, flicker, [charging[0], -charging[1]], 0.0))
    assert jitter == pytest.approx(math.sqrt(white / 2 * (10e-12 / charging[0] ** 2 + 20e-12 / charging[1] ** 2)), rel=1e-6)
    assert slow == pytest.approx(flicker * ((10e-12 / charging[0]) ** 2 + (20e-12 / charging[1]) ** 2), rel=1e-6)


def test_edge_jitter_of_a_resistor_fed_net_is_kt_over_c():
    capacitance, conductance, slope = 25e-15, 1 / 50, 3e10
    kt = BOLTZMANN * 300
    rows = [{"net": "pad", "window": 10e-12, "slope": slope}]
    jitter, _ = noise.edge_jitter(rows, edge_values(4 * kt * conductance, 0.0, [capacitance * slope], conductance))
    assert jitter == pytest.approx(math.sqrt(kt / capacitance) / slope, rel=1e-6)


def test_edge_jitter_fails_on_a_net_without_driving_current():
    rows = [{"net": "a", "window": 10e-12, "slope": 2e10}]
    with pytest.raises(MeasurementError):
        noise.edge_jitter(rows, edge_values(1e-23, 0.0, [0.0], 0.0))
    with pytest.raises(KeyError):
        noise.edge_jitter(rows, {})


def test_probe_brings_out_nets_and_keeps_chosen_devices():
    netlist = """.subckt cell a y VDD VSS sigvt=0
* a label
Nheader_one top a VDD VDD pmos_lvt l=40n nfin=4
Nstage y a top VSS nmos_lvt l=20n nfin=2
Cw top VSS {cwire}
.ends cell
"""
    text = noise.probe(netlist, "cell", ["top"])
    assert text.splitlines()[0] == ".subckt cell_probe a y VDD VSS top sigvt=0"
    assert text.rstrip().endswith(".ends cell_probe")
    kept = noise.probe(netlist, "cell", ["top"], rename="cell_supply", keep=lambda line: line.startswith("Nheader"))
    assert "Nheader_one" in kept and "Nstage" not in kept and "Cw top" not in kept
    with pytest.raises(spice.SimulationError):
        noise.probe(netlist, "other", ["top"])


def test_kick_schedule_is_fixed_and_spread_over_the_cycle():
    first = noise.kick_schedule(PERIOD)
    assert first == noise.kick_schedule(PERIOD)
    assert len(first) == sum(noise.KICK_SITES.values())
    assert 20 <= len(first) <= 50
    times = np.array([t for _, t in first])
    assert np.all(np.diff(times) >= noise.KICK_GAP * PERIOD)
    assert np.all(np.diff(times) < (noise.KICK_GAP + 1) * PERIOD)
    phases = ((times - noise.WARM_UP) / PERIOD) % 1
    for site, count in noise.KICK_SITES.items():
        chosen = np.sort(phases[[s == site for s, _ in first]])
        assert np.all(np.diff(np.floor(chosen * count)) == 1)


def test_every_kick_step_is_read_a_period_after_its_kick():
    kicks = noise.kick_schedule(PERIOD)
    reference = noise.WARM_UP - 3 * PERIOD + PERIOD * np.arange(200)
    times = [t for _, t in kicks] + [kicks[-1][1] + noise.KICK_GAP * PERIOD]
    for kick, following in zip(times[:-1], times[1:]):
        read = reference[reference < following][-1]
        assert read - kick >= PERIOD * (1 - 1e-9)
    steps = noise.kick_steps(reference, np.zeros_like(reference), kicks, times[-1])
    assert steps.size == len(kicks)


def test_sources_reject_a_negative_or_missing_density():
    fields = dict(
        corner="tt", temperature_k=300.0, vco_white=1e-9, vco_flicker=0.0, pump_white=0.0, pump_flicker=0.0,
        reference_jitter=0.0, reference_flicker=0.0, dtc_jitter=0.0, dtc_flicker=0.0,
    )
    noise.NoiseSources(**fields)
    with pytest.raises(ValueError):
        noise.NoiseSources(**dict(fields, pump_white=-1e-24))
    with pytest.raises(TypeError):
        noise.NoiseSources(**{k: v for k, v in fields.items() if k != "dtc_jitter"})


def test_noise_lines_read_a_resistor_and_a_capacitor(tmp_path):
    corner = spice.local_corner("tt", folder=tmp_path)
    deck = (
        "Vhold held 0 0.3 ac 1\nHsense sense 0 Vhold 1\nRnoisy held 0 1k\nCload held 0 1p\n"
        ".control\n" + noise.noise_lines("sense", "Vhold", "resistor", 0) + ".endc\n"
    )
    values = noise.simulate_values(corner, "resistor", deck, noise.noise_measures(["resistor"]))
    kt4 = 4 * BOLTZMANN * (corner.temp + 273.15)
    assert values["resistor_high"] == pytest.approx(kt4 / 1e3, rel=0.01)
    assert values["resistor_low"] == pytest.approx(kt4 / 1e3, rel=0.01)
    assert values["resistor_capacitance"] == pytest.approx(1e-12, rel=0.01)
    assert values["resistor_conductance"] == pytest.approx(1e-3, rel=0.01)
    assert abs(values["resistor_current"]) == pytest.approx(0.3e-3, rel=0.01)


def test_probes_of_the_project_circuits():
    vco = (spice.ROOT / "circuits" / "vco.sp").read_text()
    ring = noise.probe(vco, "vco", noise.RING_NODES + noise.RAILS)
    assert ring.splitlines()[0].split()[-11:] == noise.RING_NODES + noise.RAILS + ["sigvt=0"]
    assert ring.count("Xstage_") == 6 and ring.count("Xcross_") == 2
    supply = noise.probe(vco, "vco", noise.RAILS, rename="vco_supply",
                         keep=lambda line: line.startswith(("Nreplica_", "Nheader_", "Nfooter_")))
    devices = [line.split()[0] for line in supply.splitlines() if line.startswith("N")]
    assert sorted(devices) == sorted([
        "Nreplica_load", "Nreplica_switch", "Nreplica_control", "Nreplica_off",
        "Nheader_fixed", "Nfooter_fixed", "Nheader_control", "Nfooter_control", "Nfooter_switch",
    ])
    dtc = noise.dtc_probe((spice.ROOT / "circuits" / "dtc.sp").read_text())
    assert len(re.findall(r"^Xstage\d+ .* stage\d+ dtc_stage_probe", dtc, re.M)) == 15
    assert "Xtrue6 p6 s6" in dtc


def test_a_deck_that_writes_no_values_fails(tmp_path):
    corner = spice.local_corner("tt", folder=tmp_path)
    deck = "Vhold held 0 0.3\nRload held 0 1k\n.control\nop\n.endc\n"
    with pytest.raises(spice.SimulationError):
        noise.simulate_values(corner, "silent", deck, noise.noise_measures(["resistor"]))


def test_the_dtc_transient_runs_once(tmp_path):
    corner = spice.local_corner("tt", folder=tmp_path)
    deck = noise.dtc_transient_deck(corner)
    control = deck[deck.index(".control"):deck.index(".endc")].split("\n")
    assert ".meas tran output_edge" in deck
    written = next(line for line in control if line.startswith("write dtc.raw")).split()[2:]
    assert written == [f"v({n})" for n in noise.dtc_nodes(corner.netlist.read_text())]
    assert control[-2:] == ["quit", ""] or control[-1] == "quit"


def test_a_measured_deck_that_quits_runs_once(tmp_path):
    corner = spice.local_corner("tt", folder=tmp_path)
    body = "Vin in 0 pulse(0 1 10p 10p 10p 1n 2n)\nRin in out 1k\nCout out 0 10f\n"
    body += ".meas tran crossing when v(out)=0.5 rise=1\n.tran 1p 200p\n.control\nrun\n{}.endc\n"
    twice = spice.simulate(corner, "twice", body.format(""), ["crossing"])
    once = spice.simulate(corner, "once", body.format("quit\n"), ["crossing"])
    assert once["crossing"] == pytest.approx(twice["crossing"])
    assert (tmp_path / "twice" / "run.log").read_text().count("crossing") == 2
    assert (tmp_path / "once" / "run.log").read_text().count("crossing") == 1


def test_isf_deck_kicks_one_of_two_copies(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((spice.ROOT / "circuits" / "vco.sp").read_text())
    corner = spice.Corner("tt", "tt", 0.7, 25, 1.0, 1.0, 1.5e-16, None, netlist, tmp_path)
    kicks = noise.kick_schedule(PERIOD)
    windows = {"top": (12e-9, 13e-9), "bottom": (13.1e-9, 14.1e-9)}
    deck = noise.isf_deck(corner, 4, 0.35, kicks, windows, 14.2e-9)
    copies = [line for line in deck.splitlines() if line.endswith(" isf_copy") and line.startswith("X")]
    assert [line.split()[0] for line in copies] == ["Xkicked", "Xfree"]
    sources = [line for line in deck.splitlines() if line.startswith("I")]
    assert len(sources) == len(noise.KICK_SITES) + len(noise.RAILS)
    assert all(line.split()[2].startswith("kicked_") for line in sources)
    assert f".options {noise.ISF_OPTIONS}" in deck and deck.rstrip().endswith("quit\n.endc")
    assert all(f"Cwire_{net} {net} 0 {{cwire}}" in deck for net in ("ck", "ckb", "i", "qb"))
    assert f"v(kicked_{noise.EDGE_NODE})" in deck and f"v(free_{noise.EDGE_NODE})" in deck


LISTING = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
held = 3.0000000000e-01
sense = 4.5000000000e-13
vdd = 7.0000000000e-01
x1.inner = 1.2345678900e-01
free = 6.5000000000e-01
vhold#branch = -3.0000000000e-04
"""
CIRCUIT = "Vsupply vdd 0 0.7\nVhold held 0 0.3 ac 1\nHsense sense 0 Vhold 1\nR1 held free 1k\nX1 free held 0 cell\n"


def test_free_nodes_leave_out_driven_nodes_and_branches():
    nodes = noise.free_nodes(LISTING, CIRCUIT)
    assert nodes == {"x1.inner": pytest.approx(0.123456789), "free": pytest.approx(0.65)}
    lines = noise.nodeset_lines(nodes).splitlines()
    assert lines == [".nodeset v(free)=0.65", ".nodeset v(x1.inner)=0.123456789"]


@pytest.mark.parametrize("text", ["", "no listing here\n", "vdd = 7.0e-01\nheld = 3.0e-01\n", "free = oops\n"])
def test_free_nodes_of_a_garbled_listing_fail(text):
    with pytest.raises(spice.SimulationError):
        noise.free_nodes(text, CIRCUIT)


def test_a_nodeset_from_the_rest_listing_keeps_the_noise(tmp_path):
    corner = spice.local_corner("tt", folder=tmp_path)
    circuit = (
        "Vhold held 0 0.3 ac 1\nHsense sense 0 Vhold 1\nRnoisy held mid 1k\nRdown mid 0 2k\nCload held 0 1p\n"
    )
    control = ".control\n" + noise.noise_lines("sense", "Vhold", "resistor", 0) + ".endc\n"
    nodes = noise.rest_nodes(corner, "rest", circuit)
    assert nodes == {"mid": pytest.approx(0.2)}
    plain = noise.simulate_values(corner, "plain", circuit + control, noise.noise_measures(["resistor"]))
    seeded = noise.simulate_values(corner, "seeded", circuit + noise.nodeset_lines(nodes) + control, noise.noise_measures(["resistor"]))
    assert ".nodeset v(mid)=0.2" in (tmp_path / "seeded" / "deck.sp").read_text()
    assert seeded["resistor_high"] == pytest.approx(plain["resistor_high"], rel=1e-9)
    assert seeded["resistor_high"] == pytest.approx(4 * BOLTZMANN * (corner.temp + 273.15) / 3e3, rel=0.01)


def test_pump_noise_deck_splits_circuit_and_control():
    circuit, control = noise.pump_noise_deck(type("C", (), {"vdd": 0.7}), 3, 0.35)
    assert ".control" not in circuit and control.lstrip().startswith(".options")
    assert circuit.count("\nVhold_") == 2 and control.count("\nop\n") == 2


def test_pump_noise_weights_the_overlap_share(monkeypatch):
    asked = {}
    densities = {"pump_on_low": 4e-22, "pump_on_high": 2e-23, "pump_off_low": 2e-30, "pump_off_high": 3e-27}

    def short_run(c, errors, name, code, vhold, options=None):
        asked.update(errors=errors, code=code, vhold=vhold, options=options)
        return {"width": np.array([50e-12])}

    monkeypatch.setattr(noise, "rest_nodes", lambda c, name, circuit: {"ibp_on": 0.3})
    monkeypatch.setattr(noise, "simulate_values", lambda c, name, body, measures: dict(densities))
    monkeypatch.setattr(noise.pump, "short_run", short_run)
    white, flicker, details = noise.pump_noise(type("C", (), {"vdd": 0.7})(), 3, 0.34)
    assert asked == {"errors": [0], "code": 3, "vhold": 0.34, "options": noise.OVERLAP_OPTIONS}
    assert noise.OVERLAP_OPTIONS.split()[-1] == "klu"
    assert details["share"] == pytest.approx(50e-12 * 250e6)
    on = noise.split_noise(4e-22, 2e-23)
    off = noise.split_noise(2e-30, 3e-27)
    assert white == pytest.approx(0.0125 * on[0] + 0.9875 * off[0])
    assert flicker == pytest.approx(0.0125**2 * on[1] + 0.9875**2 * off[1])


def test_slow_pump_noise_takes_the_share_squared():
    on, off = (2e-23, 3e-19), (5e-27, 7e-24)
    assert noise.cycle_average(on, (0.0, 0.0), 0.1) == pytest.approx((0.1 * on[0], 0.01 * on[1]), rel=1e-12)
    assert noise.cycle_average((0.0, 0.0), off, 0.1) == pytest.approx((0.9 * off[0], 0.81 * off[1]), rel=1e-12)
    assert noise.cycle_average(on, off, 0.3)[1] == pytest.approx(0.09 * on[1] + 0.49 * off[1], rel=1e-12)
    for share in (0.0, 1.0, -0.1, float("nan")):
        with pytest.raises(MeasurementError):
            noise.cycle_average(on, off, share)


def lobes(points):
    """A sensitivity with equal and opposite lobes, whose pull-up flicker lies under the
    positive lobe and whose pull-down flicker lies under the negative one."""
    phase = np.arange(points) / points
    h = np.cos(2 * np.pi * phase)
    return h, np.where(h > 1e-9, 1.0, 0.0), np.where(h < -1e-9, 1.0, 0.0)


def test_opposite_lobes_of_independent_devices_add_in_power():
    h, up, down = lobes(1200)
    assert np.mean(h * np.sqrt(up + down)) ** 2 == pytest.approx(0.0, abs=1e-12)
    assert noise.flicker_in_power(h, [up, down]) == pytest.approx(2 / np.pi**2, rel=1e-4)
    assert noise.flicker_in_power(h, [down, up]) == pytest.approx(2 / np.pi**2, rel=1e-4)
    assert noise.flicker_in_power(h, [up, 4 * down]) == pytest.approx(5 / np.pi**2, rel=1e-4)
    assert noise.flicker_in_power(-h, [up]) == pytest.approx(1 / np.pi**2, rel=1e-4)


@pytest.mark.parametrize("flickers", [[], [np.ones(11)], [np.full(12, -1.0)], [np.full(12, np.nan)]])
def test_flicker_in_power_of_a_garbled_source_fails(flickers):
    with pytest.raises(MeasurementError):
        noise.flicker_in_power(np.ones(12), flickers)


NESTED = """.subckt pair a b top bottom VDD VSS
Nup b a top VDD pmos_lvt l=20n nfin=4
Ndown bottom a b VSS nmos_lvt l=20n nfin=2
.ends pair
.subckt ring p q top bottom VDD VSS
Nhold q p VDD VDD pmos_lvt l=20n nfin=2
Xpair p q top bottom VDD VSS pair
Xback q p top bottom VDD VSS pair
Cwire q VSS {cwire}
.ends ring
"""


def test_channel_devices_follow_the_net_through_instances():
    found = noise.channel_devices(NESTED, "ring", "q", "xring.")
    assert found == [("n.xring.nhold", "pmos_lvt"), ("n.xring.xpair.nup", "pmos_lvt"),
                     ("n.xring.xpair.ndown", "nmos_lvt")]
    assert noise.channel_devices(NESTED, "ring", "top", "") == [("n.xpair.nup", "pmos_lvt"), ("n.xback.nup", "pmos_lvt")]
    vco = (spice.ROOT / "circuits" / "vco.sp").read_text()
    ring = noise.channel_devices(vco, "vco", "p1", "xvco.")
    assert sorted(model for _, model in ring) == ["nmos_lvt", "nmos_lvt", "pmos_lvt", "pmos_lvt"]
    assert {"n.xvco.xstage_p0.npull_up", "n.xvco.xlatch1.ndown_b"} <= {name for name, _ in ring}
    with pytest.raises(spice.SimulationError):
        noise.channel_devices(NESTED.replace(".subckt pair", ".subckt other"), "ring", "q")


INNER = """.subckt stage a y VDD VSS
Nn mid a VSS VSS nmos_lvt l=20n nfin=1
Np mid a VDD VDD pmos_lvt l=20n nfin=1
Xout mid y VDD VSS buffer
Cmid mid VSS {cwire}
.ends stage
.subckt buffer a y VDD VSS
Nn y a VSS VSS nmos_lvt l=20n nfin=2
Np y a VDD VDD pmos_lvt l=20n nfin=2
Rtail y tail {1k*rscale}
Ctail tail VSS {1f*cscale}
.ends buffer
.subckt chain in out VDD VSS
* two stages
Xfirst in between VDD VSS stage
Xsecond between out VDD VSS stage
.ends chain
"""


def test_subckt_nets_name_every_inner_net_by_its_path():
    assert noise.subckt_nets(INNER, "chain", "xchain.") == {
        "xchain.between", "xchain.xfirst.mid", "xchain.xsecond.mid",
        "xchain.xfirst.xout.tail", "xchain.xsecond.xout.tail",
    }
    assert noise.subckt_nets(INNER, "buffer") == {"tail"}
    with pytest.raises(spice.SimulationError):
        noise.subckt_nets(INNER.replace(".subckt buffer", ".subckt other"), "chain")


def test_dtc_nodes_hold_its_path_and_inner_nets():
    netlist = (spice.ROOT / "circuits" / "dtc.sp").read_text()
    nodes = noise.dtc_nodes(netlist)
    assert {noise.dtc_names(n) for n in ["in"] + noise.DTC_PATH} <= set(nodes)
    assert {"last", "xdtc.reset", "xdtc.l0", "xdtc.xlast_both.stack", "xdtc.w5"} <= set(nodes)
    assert not {"vdd", "vss", "c0", "dtc_s6"} & set(nodes)
    assert "xdtc.t5" not in nodes and "xdtc.xstage5.s" not in nodes
    assert len(nodes) == len(set(nodes))


def dtc_rows():
    return [{"net": "t0", "time": 1e-10}, {"net": "stage8", "time": 5e-10}, {"net": "out", "time": 9e-10}]


def test_each_dtc_noise_deck_starts_from_the_transient_at_its_crossing(tmp_path):
    corner = spice.local_corner("tt", folder=tmp_path)
    nodes = noise.dtc_nodes(corner.netlist.read_text())
    time = np.array([0.0, 1e-9])
    waves = {n: np.array([0.1, 0.1 + 0.5 * k / len(nodes)]) for k, n in enumerate(nodes)}
    rows = dtc_rows()
    deck = noise.dtc_noise_deck(corner, rows[1], waves, time)
    held = {line.split()[0][len("Vhold_"):] for line in deck.splitlines() if line.startswith("Vhold_")}
    nodesets = dict(re.findall(r"^\.nodeset v\((\S+)\)=(\S+)$", deck, re.M))
    assert set(nodesets) == set(nodes) - held
    assert {"dtc_t0", "dtc_stage8", "out", "in"} <= held and "dtc_mx" in nodesets
    for node in ("last", "xdtc.l0", "dtc_mx"):
        assert float(nodesets[node]) == pytest.approx(np.interp(5e-10, time, waves[node]), rel=1e-8)
    early = dict(re.findall(r"^\.nodeset v\((\S+)\)=(\S+)$", noise.dtc_noise_deck(corner, rows[0], waves, time), re.M))
    assert float(early["last"]) < float(nodesets["last"])
    alters = dict(re.findall(r"^alter Vhold_(\S+) dc=(\S+)$", deck, re.M))
    assert set(alters) == held
    assert float(alters["dtc_stage8"]) == pytest.approx(np.interp(5e-10, time, waves["dtc_stage8"]), abs=1e-6)
    assert re.findall(r"^Vhold_(\S+) .* ac 1$", deck, re.M) == ["dtc_stage8"]
    assert deck.count("\nnoise v(sense_dtc_stage8) Vhold_dtc_stage8 ") == 1
    assert "\nnoise " not in deck.replace("\nnoise v(sense_dtc_stage8)", "")
    with pytest.raises(KeyError):
        noise.dtc_noise_deck(corner, rows[1], {n: w for n, w in waves.items() if n != "last"}, time)
    with pytest.raises(KeyError):
        noise.dtc_noise_deck(corner, rows[1], {n: w for n, w in waves.items() if n != "dtc_stage8"}, time)


def test_noise_lines_read_each_device_of_a_node(tmp_path):
    corner = spice.local_corner("tt", folder=tmp_path)
    deck = (
        ".subckt legs held\nRone held 0 1k\nRtwo held 0 3k\n.ends legs\n"
        "Vhold held 0 0.3 ac 1\nHsense sense 0 Vhold 1\nXlegs held legs\nRthree held 0 6k\n"
        ".control\n" + noise.noise_lines("sense", "Vhold", "node", 0, ["r.xlegs.rone", "r.xlegs.rtwo"]) + ".endc\n"
    )
    measures = noise.noise_measures(["node"]) + [f"node_device{k}_{end}" for k in range(2) for end in ("low", "high")]
    values = noise.simulate_values(corner, "devices", deck, measures)
    kt4 = 4 * BOLTZMANN * (corner.temp + 273.15)
    assert values["node_device0_low"] == pytest.approx(kt4 / 1e3, rel=0.01)
    assert values["node_device1_high"] == pytest.approx(kt4 / 3e3, rel=0.01)
    assert values["node_high"] == pytest.approx(kt4 * (1 / 1e3 + 1 / 3e3 + 1 / 6e3), rel=0.01)
    rest = noise.node_shares(values, "node", 2)[-1]
    assert rest == pytest.approx((kt4 / 6e3, kt4 / 6e3), rel=0.01)
    deck = deck.replace("r.xlegs.rtwo", "r.xlegs.rfour")
    with pytest.raises(spice.SimulationError):
        noise.simulate_values(corner, "missing", deck, measures)


def test_node_shares_fail_on_devices_past_the_node_total():
    values = {"n_low": 3.0, "n_high": 1.0, "n_device0_low": 2.0, "n_device0_high": 0.5}
    assert noise.node_shares(values, "n", 1) == [(2.0, 0.5), (1.0, 0.5)]
    with pytest.raises(MeasurementError):
        noise.node_shares(dict(values, n_device0_low=3.1), "n", 1)
    with pytest.raises(KeyError):
        noise.node_shares({k: v for k, v in values.items() if k != "n_device0_high"}, "n", 1)


def ring_sensitivity(phases):
    """Sensitivities of a ring whose p1 and n1 sites read h = cos(2 pi phase) in s/C."""
    site_phases = (np.arange(16) + 0.5) / 16
    h = 1e-10 * np.cos(2 * np.pi * site_phases)
    partner = 1e-10 * np.cos(2 * np.pi * ((site_phases + 0.5) % 1.0))
    cycle = {"phase": phases, **{net: np.full(phases.size, 0.35) for net in noise.RING_NODES + noise.RAILS}}
    cycle["p1"] = 0.35 + 0.3 * np.cos(2 * np.pi * phases)
    return {
        "period": PERIOD,
        "cycle": cycle,
        "sites": {"p1": {"phase": site_phases, "h": h}, "n1": {"phase": site_phases, "h": partner},
                  "top": {"h": np.zeros(4)}, "bottom": {"h": np.zeros(4)}},
        "rails_dc": {"top": 0.0, "bottom": 0.0},
    }


def test_ring_flicker_adds_the_pull_up_and_pull_down_devices_in_power(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((spice.ROOT / "circuits" / "vco.sp").read_text())
    corner = spice.Corner("tt", "tt", 0.7, 25, 1.0, 1.0, 1.5e-16, None, netlist, tmp_path)
    devices = noise.channel_devices(netlist.read_text(), "vco", "p1", "xvco.")
    phases = np.arange(noise.PHASE_POINTS) / noise.PHASE_POINTS
    h, up, down = lobes(noise.PHASE_POINTS)
    flicker = 1e-16
    values = {f"{label}_{end}": 1e-24 for label in noise.RAILS + [f"p1_{j}" for j in range(phases.size)]
              for end in ("low", "high", "capacitance", "conductance", "current")}
    for j in range(phases.size):
        for k, (_, model) in enumerate(devices):
            # the pmos devices carry flicker under the positive lobe and the nmos devices under the other
            lobe = (up if model.startswith("pmos") else down)[j] / 2
            values[f"p1_{j}_device{k}_low"] = 1e-24 + lobe * flicker / noise.NOISE_LOW_HZ
            values[f"p1_{j}_device{k}_high"] = 1e-24 + lobe * flicker / noise.NOISE_HIGH_HZ
        values[f"p1_{j}_low"] = sum(values[f"p1_{j}_device{k}_low"] for k in range(len(devices)))
        values[f"p1_{j}_high"] = sum(values[f"p1_{j}_device{k}_high"] for k in range(len(devices)))
        values[f"p1_{j}_capacitance"] = 10e-15

    def simulate_values(c, name, body, measures):
        missing = [m for m in measures if m not in values]
        if missing:
            raise spice.SimulationError(f"{name}: no value for {', '.join(missing)}")
        return dict(values)

    monkeypatch.setattr(noise, "rest_nodes", lambda c, name, circuit: {"x": 0.3})
    monkeypatch.setattr(noise, "simulate_values", simulate_values)
    _, total, details = noise.vco_noise(corner, 4, 0.35, ring_sensitivity(phases))
    scale = 1e-10**2 * flicker * len(noise.RING_NODES) / (2 * np.pi) ** 2
    expected = scale * 2 * (2 * np.mean(h * np.sqrt(up / 2)) ** 2)
    assert details["ring_flicker_in_amplitude"] == pytest.approx(0.0, abs=1e-6 * expected)
    assert details["ring_flicker"] == pytest.approx(expected, rel=1e-3)
    assert total == pytest.approx(expected, rel=1e-3)
    assert details["ring_flicker_by_group"] == pytest.approx(expected, rel=1e-3)
    assert details["ring_flicker_by_source"]["rest"] == pytest.approx(0.0, abs=1e-9 * expected)
    del values["p1_5_device2_high"]
    with pytest.raises(spice.SimulationError):
        noise.vco_noise(corner, 4, 0.35, ring_sensitivity(phases))


def test_a_held_net_reads_its_own_conductance_and_not_its_drivers(tmp_path):
    corner = spice.local_corner("tt", folder=tmp_path)
    # b's driver is a 1 mS transconductance from the held net a, b's own load is 1 kOhm to ground
    circuit = "Gdrive b 0 a 0 1m\nRload b 0 1k\nCload b 0 1f\n"
    own = circuit + noise.edge_hold_lines(["a", "b"], ["b"]) + ".control\n" + noise.noise_lines("sense_b", "Vhold_b", "edge_0", 0) + ".endc\n"
    values = noise.simulate_values(corner, "own", own, noise.noise_measures(["edge_0"]))
    assert values["edge_0_conductance"] == pytest.approx(1e-3, rel=1e-3)
    both = circuit + noise.edge_hold_lines(["a", "b"], ["a", "b"]) + ".control\n" + noise.noise_lines("sense_b", "Vhold_b", "edge_0", 0) + ".endc\n"
    values = noise.simulate_values(corner, "both", both, noise.noise_measures(["edge_0"]))
    assert values["edge_0_conductance"] == pytest.approx(2e-3, rel=1e-3)


def test_each_reference_noise_deck_drives_only_its_own_hold():
    held = ["ref_source"] + noise.REFERENCE_PATH
    time = np.array([0.0, 1e-9])
    waves = {n: np.array([0.0, 0.7]) for n in held}
    row = {"net": "ref_mid", "time": 5e-10}
    deck = noise.reference_noise_deck(row, held, waves, time)
    assert re.findall(r"^Vhold_(\S+) .* ac 1$", deck, re.M) == ["ref_mid"]
    assert deck.count("\nnoise v(sense_ref_mid) Vhold_ref_mid ") == 1 and deck.count("\nnoise ") == 1
    assert set(re.findall(r"^alter Vhold_(\S+) dc=", deck, re.M)) == set(held)
    with pytest.raises(KeyError):
        noise.reference_noise_deck(row, held, {n: w for n, w in waves.items() if n != "ref"}, time)
