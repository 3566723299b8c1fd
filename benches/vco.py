import re
from collections import OrderedDict

import numpy as np

from benches import measure, spice
from benches.measure import MeasurementError

BANDS = 32
BAND_BITS = 5
WINDOW_MARGIN = 0.2
SETTLE_CYCLES = 4
AVERAGE_CYCLES = 10
STEPS_PER_CYCLE = 60
LONGEST_STEP = 3e-12
OUTPUT_LOAD = "1f"
PHASES = ("i", "q", "ib", "qb")
MONITOR_NETS = ("monitor_bias", "monitor_smp", "monitor_hit")

# A ring is never quiet, so the tight truncation-error check of the start-up
# file (trtol=1, chgtol=1e-16) holds every step near 0.8 ps and triples the
# cost. These decks keep ngspice's own tolerances under the 3 ps cap, which
# reads frequencies about 0.07% below a run at 1 ps.
INTEGRATION = "method=trap trtol=7 chgtol=1e-14"

# chained sweep, counted in ck crossings of one direction
START_CYCLES = 16
CHAIN_CYCLES = 3
LOADED_CYCLES = 4
LOADED_SETTLE = 2
LOOP_MODULUS = 8

# nodes held by a source, and band complements, which follow the band bits
FIXED_NODES = {"0", "vdd", "vdd_vco", "vctrl", "en", "rst_n", "mmd_rst_n"} | {f"band{b}" for b in range(BAND_BITS)}
PLATE = re.compile(r"^(xvco\.xbank_\w+)\.plate(\d)$")


def window(corner):
    return WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN


def period_guess(band):
    # A loose tt-like guess of the ring period, used only for the time step
    # and the stop time. The run ends early once its edge measures are found.
    return (1.0 + 0.11 * band) / 8.5e9


def gray_order(bits=BAND_BITS):
    """Every band once, each differing from the one before in a single bit."""
    return [k ^ (k >> 1) for k in range(1 << bits)]


def band_sources(corner, band):
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} outside 0 to {BANDS - 1}")
    return "\n".join(
        f"Vband{i} band{i} 0 {corner.vdd if (band >> i) & 1 else 0.0}" for i in range(BAND_BITS)
    )


def light_loads():
    # The divider's outputs carry a small load only: what hangs on them sits
    # behind its output inverters and does not reach the ring (see loop_loads).
    lines = [f"Cload_{p} {p} 0 {{{OUTPUT_LOAD}*cscale}}" for p in PHASES]
    lines += [f"Cwire_{n} {n} 0 {{cwire}}" for n in ("ck", "ckb") + PHASES]
    return "\n".join(lines)


def loop_loads(corner):
    """The divider's loads in the transistor loop deck."""
    bits = "\n".join(
        f"Vmodulus{k} m{k} 0 {corner.vdd if (LOOP_MODULUS >> k) & 1 else 0.0}" for k in range(4)
    )
    # three inverters invert, so the buffer of ib drives the PHY's I
    outputs = {"i": "phy_ib", "ib": "phy_i", "q": "phy_qb", "qb": "phy_q"}
    lines = [
        bits,
        f"Vmmd_reset mmd_rst_n 0 pwl(0 0 0.3n 0 0.32n {corner.vdd})",
        "Xmmd i m0 m1 m2 m3 mmd_rst_n div vdd 0 mmd",
        "* the DTC's input stage",
        "Xdtc_input div dtc_in vdd 0 dtc_inverter fins=1",
    ]
    lines += [f"Xdummy_{p} {p} vdd 0 clock_dummy" for p in ("q", "ib", "qb")]
    lines += [
        "* the monitor off, as in the loop: en, selects, skew_en and trim low",
        f"Xmonitor i q ib qb {' '.join(['0'] * 11)} monitor_bias monitor_smp monitor_hit vdd 0 monitor_fe",
        "* 3 fins: about the 16 uA of the bias block's sampler output at tt, which this deck does not hold",
        "Nmonitor_sink monitor_bias monitor_bias 0 0 nmos_lvt l=40n nfin=3",
        "Cmonitor_smp monitor_smp 0 {1f*cscale}",
        "Cmonitor_hit monitor_hit 0 {1f*cscale}",
    ]
    lines += [f"Xbuffer_{p} {p} {o} vdd 0 buffer\nCphy_{p} {o} 0 {{50f*cscale}}" for p, o in outputs.items()]
    lines += [f"Cwire_{n} {n} 0 {{cwire}}" for n in ("ck", "ckb", "div", "dtc_in") + PHASES + tuple(outputs.values())
              + MONITOR_NETS]
    return "\n".join(lines)


def circuit(corner, band, vctrl, loads):
    return f"""
Vsupply vdd 0 {corner.vdd}
Vvco vdd_vco 0 {corner.vdd}
Vcontrol vctrl 0 {vctrl}
Venable en 0 {corner.vdd}
Vreset rst_n 0 {corner.vdd}
{band_sources(corner, band)}
Xvco vctrl band0 band1 band2 band3 band4 en ck ckb vdd_vco 0 vco
Xdivider ck ckb rst_n i q ib qb vdd 0 div2
{loads}
"""


def time_step(period):
    # Steps over about 3 ps stall under ngspice's own tolerances, so the step is capped.
    return min(period / STEPS_PER_CYCLE, LONGEST_STEP)


def control(vectors):
    # quit ends the batch run here; without it ngspice runs the deck's analysis a second time
    return f"""
.control
run
set filetype=ascii
write vco.raw {' '.join(vectors)}
quit
.endc
"""


def deck(corner, band, vctrl):
    guess = period_guess(band)
    step = time_step(guess)
    stop = 2e-9 + 60 * guess
    half = corner.vdd / 2
    return circuit(corner, band, vctrl, light_loads()) + f"""
* kick one differential pair so the ring leaves its balanced point at once
.ic v(xvco.p0)=0 v(xvco.n0)={corner.vdd}
.options {INTEGRATION} autostop
.meas tran settled when v(ck)={half} rise={SETTLE_CYCLES}
.meas tran finished when v(ck)={half} rise={SETTLE_CYCLES + AVERAGE_CYCLES}
.tran {step:.4g} {stop:.4g} 0 {step:.4g}
""" + control(["v(ck)", "i(vvco)"])


def oscillation(time, ck, supply_current, vdd, start=0.0, cycles=AVERAGE_CYCLES):
    """Frequency of ck over its last cycles periods after start, and the mean supply current over them."""
    if vdd <= 0:
        raise MeasurementError("supply must be positive")
    rise = measure.edges(time, ck, vdd / 2, rising=True)
    rise = rise[rise >= start]
    if rise.size < cycles + 1:
        raise MeasurementError(f"fewer than {cycles + 1} rising edges on ck")
    frequency = measure.frequency(time, ck, vdd / 2, cycles=cycles, start=start)
    current = measure.average_power(time, supply_current, vdd, rise[-(cycles + 1)], rise[-1]) / vdd
    return frequency, current


def frequency(corner, band, vctrl):
    """VCO frequency (Hz) from ck and the VCO supply current (A) at one band and control voltage."""
    name = f"vco_band{band:02d}_{round(vctrl * 1000):04d}mv"
    values = spice.simulate(corner, name, deck(corner, band, vctrl), measures=["settled", "finished"])
    raw = spice.read_raw(corner.folder / name / "vco.raw")
    for vector in ("time", "v(ck)", "i(vvco)"):
        if vector not in raw:
            raise spice.SimulationError(f"{name}: {vector} missing from the raw file")
    start = values["settled"] - 1e-12
    return oscillation(raw["time"], raw["v(ck)"], -raw["i(vvco)"], corner.vdd, start=start)


def division_error(time, ck, i, vdd, start, stop):
    """|ck rising edges - 2 x I rising edges| in [start, stop), a span of whole ck periods."""
    if vdd <= 0 or not stop > start:
        raise MeasurementError("supply must be positive and the span must not be empty")
    time, ck = measure._checked(time, ck)
    _, i = measure._checked(time, i)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("span outside the waveform")
    ck_rises = measure.count_between(measure.edges(time, ck, vdd / 2), start, stop)
    i_rises = measure.count_between(measure.edges(time, i, vdd / 2), start, stop)
    if ck_rises < 2:
        raise MeasurementError("fewer than two ck periods to divide")
    return abs(ck_rises - 2 * i_rises)


def worst_division(errors):
    """Largest division error over the runs; each must be a whole count."""
    errors = list(errors)
    if not errors or any(int(e) != e or e < 0 for e in errors):
        raise MeasurementError("division errors must be counts")
    return int(max(errors))


def opposite(edge):
    return {"rise": "fall", "fall": "rise"}[edge]


def measured_span(time, ck, vdd, edge, cycles, skip, end, settle):
    """First and last ck crossing of a run's measured span, and the frequency over it.

    A run ends on the cycles-th ck crossing in the direction edge after skip,
    the value end that ngspice measured; the crossings are counted again here,
    and a count that disagrees fails. The span starts no earlier than the
    settle-th crossing, and where it holds an even number of periods, so that
    I can be checked against ck over it."""
    if vdd <= 0 or cycles < 1 or settle < 1 or not end > skip >= 0:
        raise MeasurementError("supply, cycles, settle and end must be positive and skip not negative")
    time, ck = measure._checked(time, ck)
    crossings = measure.edges(time, ck, vdd / 2, rising=edge == "rise")
    crossings = crossings[(crossings > skip) & (crossings <= end + 1e-12)]
    if crossings.size != cycles or abs(crossings[-1] - end) > 1e-12:
        raise MeasurementError(f"{crossings.size} ck crossings where the run counted {cycles} ending at {end:.4g} s")
    crossings = crossings[settle - 1:]
    crossings = crossings[(crossings.size - 1) % 2:]
    if crossings.size < 3:
        raise MeasurementError("fewer than two ck periods left to measure")
    return crossings[0], crossings[-1], (crossings.size - 1) / (crossings[-1] - crossings[0])


def state_nodes(log):
    """Nodes that carry a running oscillator's state, from an ngspice 'display' listing."""
    names = []
    for line in log.splitlines():
        match = re.match(r"^([a-z_][\w.]*)\s*: voltage, real, \d+ long$", line.strip().lower())
        if not match:
            continue
        name = match.group(1)
        if name in FIXED_NODES or name.startswith("xvco.bandb"):
            continue
        names.append(name)
    if not any(n.startswith("xvco.") for n in names) or "ck" not in names:
        raise MeasurementError("no oscillator nodes in the listing")
    return names


def list_nodes(corner, name, loads):
    # The names come from two steps started without an operating point. An enabled ring's only
    # operating point is its balanced one, which Newton does not find, and under the loop's
    # loads Newton failed even the resting ring at ss.
    body = circuit(corner, 0, corner.vdd / 2, loads) + ".control\ntran 1p 2p 0 1p uic\ndisplay\nquit\n.endc\n"
    spice.simulate(corner, name, body)
    return state_nodes((corner.folder / name / "run.log").read_text())


def carry_state(state, band_from, band_to):
    """A finished run's state as the start of a run on a neighbouring band.

    A bank switch that turns on takes its plate to ground, which the operating
    point finds. One that turns off leaves its plate biased at VDD and riding
    on the ring node, as the plates already off on that node do, so it borrows
    their voltage."""
    changed = band_from ^ band_to
    if changed == 0 or changed & (changed - 1):
        raise ValueError(f"bands {band_from} and {band_to} do not differ in exactly one bit")
    bit = changed.bit_length() - 1
    turning_on = bool(band_to >> bit & 1)
    still_off = [b for b in range(BAND_BITS) if b != bit and not band_to >> b & 1]
    start = {}
    for node, value in state.items():
        match = PLATE.match(node)
        if not match or int(match.group(2)) != bit:
            start[node] = value
        elif not turning_on and still_off:
            start[node] = state[f"{match.group(1)}.plate{still_off[0]}"]
    return start


def chain_deck(corner, band, vctrl, nodes, state, period, loads, edge, cycles):
    """One point of a chained sweep: from state, taken on a ck crossing the other way, or from a
    kick when None, run to the cycles-th ck crossing in the direction edge and give every node's
    voltage there for the next point."""
    half = corner.vdd / 2
    step = time_step(period)
    stop = 3 * (cycles + 1) * period + 1e-9
    # a chained run starts on a crossing, which its measures must not count
    skip = 0.0 if state is None else period / 4
    if state is None:
        start = f".ic v(xvco.p0)=0 v(xvco.n0)={corner.vdd}"
    else:
        start = "\n".join(f".ic v({node})={value:.6e}" for node, value in state.items())
    snapshot = "\n".join(
        f".meas tran state{k} find v({node}) when v(ck)={half:.6g} {edge}={cycles} td={skip:.4g}"
        for k, node in enumerate(nodes)
    )
    return circuit(corner, band, vctrl, loads) + f"""
{start}
.options {INTEGRATION} autostop
.meas tran finished when v(ck)={half:.6g} {edge}={cycles} td={skip:.4g}
{snapshot}
.tran {step:.4g} {stop:.4g} 0 {step:.4g}
""" + control(["v(ck)", "v(i)", "i(vvco)"])


def chain_point(corner, name, band, vctrl, nodes, start, period, loads, cycles, settle):
    """Run one point of a chained sweep from start, the last point's result or None for a kick.

    Gives the frequency and supply current over the measured span, the division
    error over it, and the state at the run's last counted crossing of ck,
    which is a fall after a kick and then alternates."""
    state = None if start is None else start["state"]
    edge = "fall" if start is None else opposite(start["edge"])
    body = chain_deck(corner, band, vctrl, nodes, state, period, loads, edge, cycles)
    values = spice.simulate(corner, name, body, ["finished"] + [f"state{k}" for k in range(len(nodes))])
    raw = spice.read_raw(corner.folder / name / "vco.raw")
    for vector in ("time", "v(ck)", "v(i)", "i(vvco)"):
        if vector not in raw:
            raise spice.SimulationError(f"{name}: {vector} missing from the raw file")
    time, ck, i = raw["time"], raw["v(ck)"], raw["v(i)"]
    skip = 0.0 if state is None else period / 4
    first, last, f_vco = measured_span(time, ck, corner.vdd, edge, cycles, skip, values["finished"], settle)
    current = -measure.integral(time, raw["i(vvco)"], first, last) / (last - first)
    return {
        "frequency": f_vco,
        "current": current,
        "division_error": division_error(time, ck, i, corner.vdd, first, last),
        "state": {node: values[f"state{k}"] for k, node in enumerate(nodes)},
        "edge": edge,
    }


def chain(corner, vctrl, nodes):
    """Every band at one control voltage, each run starting from the state that the one before
    it in Gray order ended in. A kicked run at band 0 gives the first state only, since its
    own periods are still relaxing. A chained run measures from its first crossing of ck,
    half a period in, because the ring takes about that long to settle onto the new band's
    waveform."""
    seed = chain_point(
        corner, f"vco_start_{round(vctrl * 1000):04d}mv", 0, vctrl, nodes, None, period_guess(0),
        light_loads(), START_CYCLES, SETTLE_CYCLES,
    )
    results = {}
    start = seed
    previous = 0
    for band in gray_order():
        if band != previous:
            start = dict(start, state=carry_state(start["state"], previous, band))
        guess = period_guess(band) / period_guess(previous) / start["frequency"]
        name = f"vco_chain_{round(vctrl * 1000):04d}mv_band{band:02d}"
        results[band] = chain_point(corner, name, band, vctrl, nodes, start, guess, light_loads(), CHAIN_CYCLES, 1)
        start = results[band]
        previous = band
    return [results[band] for band in range(BANDS)], seed


def loaded_point(corner, vctrl, start):
    """Band 0 at the top of the window with the loop deck's loads on the divider, from the light
    chain's state there. The loads hang behind the divider's output inverters and move the ring
    by no more than the sweep's own spread, so the sweep runs light; the divider has least time
    at the highest ck, so it is shown dividing with its real loads there. The loads settle over
    the first LOADED_SETTLE crossings."""
    nodes = list_nodes(corner, "vco_nodes_loaded", loop_loads(corner))
    name = f"vco_loaded_{round(vctrl * 1000):04d}mv_band00"
    return chain_point(corner, name, 0, vctrl, nodes, start, 1 / start["frequency"], loop_loads(corner), LOADED_CYCLES, LOADED_SETTLE)


def sweep_chains(corner, voltages):
    """Chained sweeps side by side, and the loaded point at the top of the window."""
    nodes = list_nodes(corner, "vco_nodes", light_loads())
    runs = spice.run_many([(chain, (corner, v, nodes)) for v in voltages])
    top = int(np.argmax(voltages))
    loaded = loaded_point(corner, voltages[top], runs[top][0][0])
    table = np.array([[point["frequency"] for point in points] for points, _ in runs]).T
    current = np.array([[point["current"] for point in points] for points, _ in runs]).T
    errors = [point["division_error"] for points, seed in runs for point in points + [seed]]
    return table, current, errors, loaded


def band_table(low, high):
    """Pairs (f_low, f_high) of every band, in band order, checked for sense."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 2:
        raise MeasurementError("need equal lists of two or more band ends")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise MeasurementError("a band end is not finite")
    if np.any(low <= 0) or np.any(high <= low):
        raise MeasurementError("a band end is not positive or a band does not rise with vctrl")
    return low, high


def output_range(low, high):
    """Lowest and highest I/Q output frequency (half the VCO's) reached by any band."""
    low, high = band_table(low, high)
    return float(low.min()) / 2, float(high.max()) / 2


def band_overlap(low, high):
    """Smallest overlap of adjacent bands, in % of the narrower one; negative for a gap."""
    low, high = band_table(low, high)
    shares = []
    for k in range(low.size - 1):
        overlap = min(high[k], high[k + 1]) - max(low[k], low[k + 1])
        narrower = min(high[k] - low[k], high[k + 1] - low[k + 1])
        shares.append(100.0 * overlap / narrower)
    return float(min(shares))


def fractional_gain(low, high, width):
    """k_f in 1/V from the band ends: (f_hi - f_lo) / mean / control window."""
    if not np.isfinite(width) or width <= 0:
        raise MeasurementError("control window must be positive")
    low, high = band_table(low, high)
    return (high - low) / (0.5 * (high + low)) / width


def sweep(corner, voltages):
    table, current, _, _ = sweep_chains(corner, voltages)
    return table, current


def figures(corner):
    low_v, high_v = window(corner)
    table, _, errors, loaded = sweep_chains(corner, (low_v, high_v))
    low, high = table[:, 0], table[:, 1]
    lowest, highest = output_range(low, high)
    gains = fractional_gain(low, high, high_v - low_v)
    out = OrderedDict()
    out["fout_low_ghz"] = lowest / 1e9
    out["fout_high_ghz"] = highest / 1e9
    out["band_overlap_pct"] = band_overlap(low, high)
    out["division_error"] = worst_division(errors + [loaded["division_error"]])
    out["loaded_fvco_ghz"] = loaded["frequency"] / 1e9
    out["loaded_shift_pct"] = 100.0 * (loaded["frequency"] / high[0] - 1)
    for band, gain in enumerate(gains):
        out[f"kf_band{band:02d}"] = float(gain)
    return out


def plot(corner, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    low_v, high_v = window(corner)
    voltages = (low_v, 0.5 * (low_v + high_v), high_v)
    table, _ = sweep(corner, voltages)
    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    colours = plt.cm.viridis(np.linspace(0.0, 0.9, BANDS))
    for band in range(BANDS):
        axes.plot(voltages, table[band] / 2e9, color=colours[band], linewidth=0.9, marker=".", markersize=3)
    axes.axhspan(1.6, 2.4, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("I frequency (GHz)")
    axes.set_title(f"VCO bands 0 (top) to 31, {corner.name}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return table
