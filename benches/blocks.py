import math
import re
import threading
from collections import OrderedDict

import numpy as np
from scipy.optimize import least_squares

from benches import early_trim, measure, mmd_check, pump, spice, vco
from benches.spice import SimulationError

REFERENCE_HZ = 250e6
CROSSOVER_HZ = 1.7e6
FILTER_R = 4e3
BAND_BITS = 5
WINDOW_MARGIN = 0.2
TABLE_POINTS = 5
LOCAL_SPAN = 5e-3
PAIR_PLACEMENTS = 3
# oscillator runs, in ck crossings of one direction. A kicked ring relaxes over about 1 ns, so
# it settles for 20 periods. A run from a neighbour's running state settles for two to five.
# The 3 ps step leaves the ring's edges a wobble that reads up to about 100 ppm over four
# periods and 40 ppm over eight, so the close pair that gives k_f measures eight.
KICK_SETTLE = 20
BAND_SETTLE = 3
FAR_SETTLE = 5
NEAR_SETTLE = 2
NEAR_SPAN = 25e-3
TABLE_PERIODS = 4
LOCAL_PERIODS = 8
ICP_CODES = range(8)
MMD_MODULUS = 9
# the supplies are up by 0.2 ns and the clock runs from 0.3 ns
MMD_RELEASE = 0.8e-9
MMD_STEP = 6e-12
# ngspice's own reltol of 1e-3 reads the delay within 0.2 ps of reltol=1e-4 at half the CPU
MMD_OPTIONS = "method=trap"
# the fastest clock, 4.8 GHz at the VCO
PUMP_SWEEP = "currents.txt"
# linear between points 2.5 mV apart, the pump's current is within 1e-6 of its own value
PUMP_SWEEP_STEP = 2.5e-3
# KLU reads the offset within 0.001 ps of the default solver at about 0.65 of its CPU
PUMP_OFFSET_OPTIONS = pump.OPERATING_POINT + " klu"
FILTER_FREQUENCIES = (1e4, 1e5, 1e6, 1e7, 1e8, 1e9)


def table_vctrl(table, target_hz, least=2):
    """Controls and frequencies of a rising tuning table of at least least points, and the vctrl
    that gives target_hz on it."""
    controls = np.array([v for v, _ in table], dtype=float)
    freqs = np.array([f for _, f in table], dtype=float)
    if controls.size < least or not (np.all(np.isfinite(controls)) and np.all(np.isfinite(freqs))):
        raise measure.MeasurementError(f"a tuning table needs {least} or more finite points")
    if np.any(np.diff(controls) <= 0) or np.any(np.diff(freqs) <= 0):
        raise measure.MeasurementError("the tuning table does not rise with vctrl")
    if not freqs[0] <= target_hz <= freqs[-1]:
        raise SimulationError(
            f"the band spans {freqs[0] / 1e9:.4f} to {freqs[-1] / 1e9:.4f} GHz and misses {target_hz / 1e9} GHz"
        )
    return controls, freqs, float(np.interp(target_hz, freqs, controls))


def operating_point_from(table, target_hz):
    """vctrl that gives target_hz on a tuning table, and k_f = (df/dvctrl) / f there in 1/V."""
    controls, freqs, vctrl = table_vctrl(table, target_hz, least=3)
    # slope of the parabola through the three points nearest vctrl, since a kink in the curve
    # further away would bend a slope taken across the whole table
    nearest = np.sort(np.argsort(np.abs(controls - vctrl))[:3])
    curve = np.polyfit(controls[nearest], freqs[nearest], 2)
    return vctrl, float(np.polyval(np.polyder(curve), vctrl) / target_hz)


def local_points(oscillator, band, vctrl, span=LOCAL_SPAN):
    """I-clock frequency span either side of vctrl, as (vctrl, f_I) pairs."""
    controls = [vctrl - span, vctrl + span]
    return [(float(v), float(f)) for v, f in zip(controls, oscillator.frequencies(band, controls, LOCAL_PERIODS))]


def refined_table(table, local, vctrl, span=LOCAL_SPAN):
    """The tuning table with two close points about vctrl in place of any point within two spans
    of it, so that the slope at vctrl comes from the close pair."""
    kept = [(v, f) for v, f in table if abs(v - vctrl) > 2 * span]
    return sorted(kept + list(local))


class Oscillator:
    """The ring's runs at one corner. Each new point starts from the running state of the
    nearest point run before it, so that only the first run is kicked from rest."""

    def __init__(self, corner):
        self.corner = corner
        self.nodes = None
        self.runs = {}

    def start(self, band, vctrl):
        """The state of the run nearest to band and vctrl, carried to band, with its distance
        in bank bits and volts, or None before the first run. Fewer changed bits count before
        a nearer vctrl."""
        if not self.runs:
            return None
        near_band, near_vctrl = min(self.runs, key=lambda key: (bin(key[0] ^ band).count("1"), abs(key[1] - vctrl)))
        run = self.runs[(near_band, near_vctrl)]
        state = carried_state(run["state"], near_band, band)
        return {"state": state, "edge": run["edge"], "distance": (bin(near_band ^ band).count("1"), abs(near_vctrl - vctrl))}

    def frequencies(self, band, controls, periods=TABLE_PERIODS):
        """I frequency at each control voltage on one band, every run starting from the state
        that was nearest before any of them ran."""
        if self.nodes is None:
            self.nodes = vco.list_nodes(self.corner, "vco_nodes", vco.light_loads())
        starts = [self.start(band, v) for v in controls]
        jobs = [(ring_run, (self.corner, band, v, self.nodes, start, periods)) for v, start in zip(controls, starts)]
        results = spice.run_many(jobs)
        for v, result in zip(controls, results):
            self.runs[(band, float(v))] = result
        return [result["frequency"] / 2 for result in results]

    def curve(self, band, controls=()):
        """Every (vctrl, I frequency) run on one band, after running those of controls that
        are not yet there, in rising vctrl."""
        missing = [float(v) for v in controls if (band, float(v)) not in self.runs]
        if missing:
            self.frequencies(band, missing)
        return sorted((v, result["frequency"] / 2) for (b, v), result in self.runs.items() if b == band)


def carried_state(state, band_from, band_to):
    """A running state as the start of a run on another band. A plate whose bank turns on is
    left to the operating point, which takes it to ground. One whose bank turns off takes the
    voltage of a plate on the same node whose bank is off in both bands, as vco.carry_state
    does for one bit, or is left to the operating point when there is none."""
    changed = band_from ^ band_to
    kept_off = [b for b in range(BAND_BITS) if not (band_from | band_to) >> b & 1]
    start = {}
    for node, value in state.items():
        match = vco.PLATE.match(node)
        if not match or not changed >> int(match.group(2)) & 1:
            start[node] = value
        elif not band_to >> int(match.group(2)) & 1 and kept_off:
            start[node] = state[f"{match.group(1)}.plate{kept_off[0]}"]
    return start


def settle_crossings(start):
    """ck crossings that a run lets pass before it measures, by how far its start lies."""
    if start is None:
        return KICK_SETTLE
    bits, volts = start["distance"]
    if bits:
        return BAND_SETTLE
    return NEAR_SETTLE if volts <= NEAR_SPAN else FAR_SETTLE


def ring_run(corner, band, vctrl, nodes, start, periods):
    """One oscillator run from start, or from a kick when start is None: the ck frequency over
    periods after settle_crossings(start) crossings, and every node's voltage at its last
    crossing, which is a fall after a kick and then alternates. The step is that of
    vco.frequency, so that the integration reads the ring as before."""
    guess = vco.period_guess(band)
    state = None if start is None else start["state"]
    edge = "fall" if start is None else vco.opposite(start["edge"])
    settle = settle_crossings(start)
    cycles = settle + periods + 1
    name = f"vco_band{band:02d}_{round(vctrl * 1e5):05d}"
    body = vco.chain_deck(corner, band, vctrl, nodes, state, guess, vco.light_loads(), edge, cycles)
    values = spice.simulate(corner, name, body, ["finished"] + [f"state{k}" for k in range(len(nodes))])
    raw = spice.read_raw(corner.folder / name / "vco.raw")
    if "v(ck)" not in raw:
        raise SimulationError(f"{name}: v(ck) missing from the raw file")
    time, ck = raw["time"], raw["v(ck)"]
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, ck = time[keep], ck[keep]
    skip = 0.0 if state is None else guess / 4
    crossings = measure.edges(time, ck, corner.vdd / 2, rising=edge == "rise")
    crossings = crossings[crossings > skip]
    if crossings.size != cycles or abs(crossings[-1] - values["finished"]) > 1e-12:
        raise SimulationError(f"{name}: {crossings.size} ck crossings where the run counted {cycles}")
    frequency = ring_frequency(time, ck, corner.vdd / 2, crossings[settle - 1] - guess / 4, periods)
    return {
        "frequency": frequency,
        "state": {node: values[f"state{k}"] for k, node in enumerate(nodes)},
        "edge": edge,
    }


def ring_frequency(time, wave, level, start, periods):
    """Frequency from the first periods + 1 crossings of level in each direction after start,
    each found on a cubic through the four points about it, as the mean of the two
    least-squares slopes of crossing time against count."""
    slopes = []
    for rising in (True, False):
        crossings = measure.fine_edges(time, wave, level, rising=rising)
        crossings = crossings[crossings >= start][: periods + 1]
        if crossings.size < periods + 1:
            raise measure.MeasurementError(f"fewer than {periods + 1} crossings after {start:.4e} s")
        slopes.append(np.polyfit(np.arange(crossings.size), crossings, 1)[0])
    if not all(s > 0 for s in slopes):
        raise measure.MeasurementError("crossings do not advance")
    return 2 / sum(slopes)


class MidWindow:
    """Each band's I frequency at mid-window, simulated once in a run however many channels
    ask for it."""

    def __init__(self, corner):
        self.corner = corner
        self.vmid = corner.vdd / 2
        self.seen = {}
        self.oscillator = Oscillator(corner)

    def __call__(self, band):
        if band not in self.seen:
            self.seen[band] = self.oscillator.frequencies(band, [self.vmid])[0]
        return self.seen[band]


def choose_band(mid_window, target_hz):
    """Of the two bands whose mid-window frequencies bracket the target, the nearer, as the
    logic's binary search and its neighbour count find it. An interpolation search in period
    needs fewer simulations and ends on the same bracket."""
    fast, slow = 0, 2**BAND_BITS - 1
    if mid_window(fast) <= target_hz:
        return fast
    if mid_window(slow) > target_hz:
        return min((slow - 1, slow), key=lambda b: abs(mid_window(b) - target_hz))
    while slow - fast > 1:
        share = (1 / target_hz - 1 / mid_window(fast)) / (1 / mid_window(slow) - 1 / mid_window(fast))
        band = min(max(round(fast + share * (slow - fast)), fast + 1), slow - 1)
        if mid_window(band) > target_hz:
            fast = band
        else:
            slow = band
    return min((fast, slow), key=lambda b: abs(mid_window(b) - target_hz))


def operating_table(corner, mid_window, band, target_hz):
    """Tuning table of a band from mid-window to the end of the window on the target's side,
    which holds the segment that places vctrl and the point nearest it beyond the close pair."""
    end = corner.vdd - WINDOW_MARGIN if target_hz > mid_window(band) else WINDOW_MARGIN
    return sorted([(mid_window.vmid, mid_window(band)), (end, mid_window.oscillator.frequencies(band, [end])[0])])


def channel(corner, mid_window, ratio):
    return with_currents(corner, [tuning_point(corner, mid_window, ratio)])[0]


def tuning_point(corner, mid_window, ratio):
    target = ratio * REFERENCE_HZ
    band = choose_band(mid_window, target)
    table = operating_table(corner, mid_window, band, target)
    # k_f from two runs 5 mV either side of vctrl, since a kink in a band's curve bends a slope
    # taken across the window. On a curved band the two-point table can place the pair more than
    # its span away from the vctrl it then gives (10 mV at ss on 9.6), so the pair is measured
    # again about that vctrl until it holds it, three times at most.
    local = table
    vctrl = None
    centre = table_vctrl(table, target)[2]
    for _ in range(PAIR_PLACEMENTS):
        local = refined_table(local, local_points(mid_window.oscillator, band, centre), centre)
        vctrl, k_f = operating_point_from(local, target)
        if abs(vctrl - centre) <= LOCAL_SPAN / 2:
            break
        centre = vctrl
    return {"ratio": ratio, "band": band, "table": local, "vctrl": vctrl, "k_f": k_f}


def with_currents(corner, found):
    """Each channel with the trim code nearest its design crossover, from every code's current
    measured at every channel's vctrl."""
    currents = pump_currents(corner, [point["vctrl"] for point in found])
    for point, row in zip(found, currents):
        code, icp = nearest_code(row, icp_target(corner, point["k_f"]))
        point.update(icp_code=code, icp=icp, currents=row)
    return found


DTC_PERIOD = 4e-9
DTC_HIGH = 1.8e-9
# At ss with doubled wire loads last comes about 2 ns after the input at code 1023, so the decks
# that measure last hold the input high longer than the hazard runs do.
DTC_LAST_HIGH = 2.6e-9
DTC_EDGE = 20e-12
DTC_START = 30e-12
DTC_SETTLE = 20e-12
DTC_STEP = "1p"
DTC_FINE_BITS = 6
DTC_COARSE_TAPS = 16
DTC_FULL_CODE = 1023
DTC_FINE_TOP = (1 << DTC_FINE_BITS) - 1

# The operating point does not converge with the flip-flop loads unless the
# DTC's nets are held at their rest state (.ic) while it is found. The flip-flops
# still need gmin stepping, so the plain Newton attempt is skipped (noopiter).
DTC_OPTIONS = ".options method=trap abstol=1e-10 noopiter"

# A deck given every other node's rest voltage as a .nodeset finds its operating
# point in a few Newton steps, where gmin stepping took 2 to 3 s a deck. Its step
# is capped at 3 ps under ngspice's own truncation-error tolerances, and autostop
# ends it once its edges are measured. A delay moves by under 0.05 ps against a
# run at 1 ps.
DTC_FAST_STEP = "3p"
DTC_FAST_OPTIONS = ".options method=trap abstol=1e-10 trtol=7 chgtol=1e-14"
DTC_SOURCE_NODES = {"vdd", "vdtc", "vss", "source"} | {f"c{k}" for k in range(10)}

DTC_CODES = (0, DTC_FINE_TOP, (DTC_COARSE_TAPS - 1) << DTC_FINE_BITS)


def dtc_code_bits(code):
    if not 0 <= code <= DTC_FULL_CODE or int(code) != code:
        raise ValueError(f"code {code} is not an integer from 0 to {DTC_FULL_CODE}")
    return [(int(code) >> k) & 1 for k in range(10)]


def mean_step(values):
    """Mean step of a sweep from its end points; the sweep must rise."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError("need two or more finite values")
    step = (values[-1] - values[0]) / (values.size - 1)
    if step <= 0:
        raise measure.MeasurementError("delay does not grow with code")
    return float(step)


def dtc_rest_state(code, vdd, name="xdtc"):
    """Voltages of the DTC's nets with in low."""
    high = {"r0", "o0", "reset", "both", "e2", "e4", "xlast_both.stack"}
    low = {"l0", "mx", "f", "release", "e1", "e3"}
    high |= {f"t{k}" for k in range(DTC_COARSE_TAPS)}
    low |= {f"u{k}" for k in range(DTC_COARSE_TAPS)} | {f"xstage{k}.s" for k in range(1, DTC_COARSE_TAPS)}
    low |= {f"m1_{j}" for j in range(8)} | {f"m2_{j}" for j in range(4)} | {f"m3_{j}" for j in range(2)}
    low |= {f"w{b}" for b in range(DTC_FINE_BITS)}
    bits = dtc_code_bits(code)
    for k in range(DTC_FINE_BITS, 10):
        (high if bits[k] else low).add(f"s{k}")
        (low if bits[k] else high).add(f"p{k}")
    for k in range(DTC_FINE_BITS):
        (high if bits[k] else low).add(f"g{k}")
        (low if bits[k] else high).add(f"a{k}")
    state = {f"{name}.{node}": vdd for node in high}
    state.update({f"{name}.{node}": 0.0 for node in low})
    return state


def dtc_node_voltages(log):
    """Node voltages from an ngspice 'print all' listing, without device-internal nodes or branch currents."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^([a-z_][\w.]*) = ([-+0-9.e]+)$", line.strip().lower())
        if match:
            values[match.group(1)] = float(match.group(2))
    if not any(name.startswith("xdtc.") for name in values):
        raise measure.MeasurementError("no DTC nodes in the listing")
    return values


# The model bench asks for the listing from three jobs at once, which rewrote one another's deck
# while ngspice read it, so the first job runs it and the others take its answer.
_rest_listings = {}
_rest_lock = threading.Lock()


def dtc_rest_listing(corner):
    """Every node's voltage with the DTC at rest at code 0, from one operating point."""
    with _rest_lock:
        key = (corner.folder.resolve(), corner.name, corner.cwire)
        if key not in _rest_listings:
            lines = dtc_common_lines(0, corner.vdd)
            lines += [f"Vc{k} c{k} 0 0" for k in range(10)]
            lines += [DTC_OPTIONS, ".control", "op", "print all", "quit", ".endc"]
            spice.simulate(corner, "dtc_rest", "\n".join(lines))
            _rest_listings[key] = dtc_node_voltages((corner.folder / "dtc_rest" / "run.log").read_text())
        return dict(_rest_listings[key])


def dtc_nodeset_lines(rest, held):
    """A .nodeset for each listed node that no source drives and no .ic holds."""
    skip = DTC_SOURCE_NODES | {node.lower() for node in held}
    return [
        f".nodeset v({node})={value:.6g}"
        for node, value in sorted(rest.items())
        if node not in skip and not node.startswith("register")
    ]


def dtc_held_nodes(code, vdd):
    state = dtc_rest_state(code, vdd)
    state.update({"in": 0.0, "div": vdd, "out": 0.0, "last": 0.0})
    return state


def dtc_analysis_lines(stop, rest, code, autostop=False):
    if rest is None:
        return [DTC_OPTIONS, f".tran {DTC_STEP} {stop:.4g} 0 {DTC_STEP}"]
    options = DTC_FAST_OPTIONS + (" autostop" if autostop else "")
    return dtc_nodeset_lines(rest, dtc_held_nodes(code, 0.0)) + [options, f".tran {DTC_FAST_STEP} {stop:.4g} 0 {DTC_FAST_STEP}"]


def dtc_common_lines(code, vdd, high=DTC_HIGH):
    """Divider output stage, DTC, phase detector load and rest state."""
    pins = " ".join(f"c{k}" for k in range(10))
    lines = [
        "Vdd VDD 0 {vdd}",
        "Vdtc vdtc 0 {vdd}",
        "Vss VSS 0 0",
        f"Vsource source 0 pulse(0 {{vdd}} {DTC_START} {DTC_EDGE} {DTC_EDGE} {high} {DTC_PERIOD})",
        "* divider output stage",
        "Xdriver0 source div VDD VSS dtc_inverter fins=2",
        "Xdriver1 div in VDD VSS dtc_inverter fins=4",
        f"Xdtc in {pins} out last vdtc VSS dtc",
        "* phase detector fb input",
        "Xflop0 VSS VDD out VDD VDD VDD q0 DFFASRHQNx1_ASAP7_75t_L",
        "Xflop1 VSS VDD out VDD VDD VDD q1 DFFASRHQNx1_ASAP7_75t_L",
    ]
    lines += [f"Cwire{net} {net} VSS {{cwire}}" for net in ("div", "in", "out", "last", "q0", "q1")]
    lines += [f"Cwirec{k} c{k} VSS {{cwire}}" for k in range(10)]
    lines += [f".ic v({node})={value:.4g}" for node, value in sorted(dtc_held_nodes(code, vdd).items())]
    return lines


def dtc_static_deck(code, stop, vdd, power=False, rest=None, last=False):
    lines = dtc_common_lines(code, vdd, DTC_LAST_HIGH if last and not power else DTC_HIGH)
    lines += [f"Vc{k} c{k} 0 {{{'vdd' if bit else 0}}}" for k, bit in enumerate(dtc_code_bits(code))]
    lines += dtc_analysis_lines(stop, rest, code, autostop=True)
    lines += [
        f".meas tran delay trig v(in) val={{vdd/2}} rise=1 targ v(out) val={{vdd/2}} rise=1 td={DTC_SETTLE}",
        ".meas tran input when v(in)={vdd/2} rise=1",
    ]
    measures = ["delay", "input"]
    if power or last:
        lines.append(f".meas tran last trig v(in) val={{vdd/2}} rise=1 targ v(last) val={{vdd/2}} rise=1 td={DTC_SETTLE}")
        measures.append("last")
    if power:
        lines.append(f".meas tran current avg i(vdtc) from={DTC_START} to={DTC_START + DTC_PERIOD}")
        measures.append("current")
    return "\n".join(lines), measures


def dtc_static_stop(code):
    # a coarse tap costs at most 100 ps and a fine step 3.5 ps at the slow corner with doubled wire loads
    return DTC_START + 0.45e-9 + (code >> DTC_FINE_BITS) * 0.1e-9 + (code & DTC_FINE_TOP) * 3.5e-12


def dtc_run_static(corner, code, stop, power=False, rest=None, last=False, prefix=""):
    """Delay of one static code; rest, a listing from dtc_rest_listing, gives the fast deck."""
    body, measures = dtc_static_deck(code, stop, corner.vdd, power, rest, last)
    return code, spice.simulate(corner, f"{prefix}code{code}", body, measures)


def dtc_last_stop():
    # last trails the largest code's output by the phase detector's early flag, at most 0.4 ns
    return dtc_static_stop(DTC_FULL_CODE) + 0.4e-9


def dtc_scale(corner, rest, prefix=""):
    """Range, fine step and coarse step from the codes 0, 63 and 1023, and the delay to last at
    codes 0 and 1023.

    The coarse step is taken between 63 and 1023, both with every fine load on,
    which spans the same fifteen taps as 0 to 960."""
    codes = (0, DTC_FINE_TOP, DTC_FULL_CODE)
    ends = (0, DTC_FULL_CODE)
    jobs = [
        (dtc_run_static, (corner, code, dtc_last_stop() if code in ends else dtc_static_stop(code), False, rest, code in ends, prefix))
        for code in codes
    ]
    results = dict(spice.run_many(jobs))
    delays = {code: results[code]["delay"] * 1e12 for code in codes}
    table = OrderedDict()
    table["delays_ps"] = delays
    table["input_s"] = results[0]["input"]
    table["last_ps"] = results[DTC_FULL_CODE]["last"] * 1e12
    table["last_code0_ps"] = results[0]["last"] * 1e12
    table["lsb_ps"] = mean_step([delays[0], delays[DTC_FINE_TOP]]) / DTC_FINE_TOP
    table["coarse_step_ps"] = mean_step([delays[DTC_FINE_TOP], delays[DTC_FULL_CODE]]) / (DTC_COARSE_TAPS - 1)
    table["coarse_step_lsb"] = table["coarse_step_ps"] / table["lsb_ps"]
    table["range_ps"] = delays[DTC_FULL_CODE] - delays[0]
    return table


def dtc_edge_delays(table, fb_to_early):
    """Last at codes 0 and 1023, out at 1023, fb to early, and the delays of codes 0, 63 and 1023
    (s), for the model's plant."""
    return {
        "last_code0": table["last_code0_ps"] * 1e-12,
        "last_top": table["last_ps"] * 1e-12,
        "output_top": table["delays_ps"][DTC_FULL_CODE] * 1e-12,
        "fb_to_early": fb_to_early,
        "delays": {code: delay * 1e-12 for code, delay in table["delays_ps"].items()},
    }


def dtc_steps(corner):
    """Fine step, coarse step and code-0 delay of the DTC at this corner (s), from three static
    codes, each from a deck that starts from the DTC's rest listing."""
    rest = dtc_rest_listing(corner)
    results = dict(spice.run_many([(dtc_run_static, (corner, code, dtc_static_stop(code), False, rest)) for code in DTC_CODES]))
    delay = [results[code]["delay"] for code in DTC_CODES]
    return steps_from(delay)


def dtc_edges(corner):
    """Delays from the DTC's input rise to last at codes 0 and 1023 and to out at codes 0, 63
    and 1023, and from fb to early at the phase detector (s), from the decks the DTC bench runs,
    as dtc_edge_delays gives them."""
    rest = dtc_rest_listing(corner)
    table, fb_to_early = spice.run_many(
        [(dtc_scale, (corner, rest, "edges_")), (early_trim.fb_to_early, (corner,))], workers=2
    )
    return dtc_edge_delays(table, fb_to_early)


def steps_from(delay):
    zero, fine_top, coarse_top = delay
    lsb = (fine_top - zero) / DTC_FINE_TOP
    coarse = (coarse_top - zero) / (DTC_COARSE_TAPS - 1)
    if not (lsb > 0 and coarse > 0 and zero > 0):
        raise SimulationError(f"dtc delays do not rise with the code: {delay}")
    return lsb, coarse, zero


def mmd_delay_deck(f_i_hz, stop, step):
    """The MMD at MMD_MODULUS from a reset released at MMD_RELEASE, driven and loaded as in
    its own bench, with the clock path's copy into a clock dummy."""
    return mmd_sequence_deck(f_i_hz, [MMD_MODULUS], [], stop, step)


def mmd_sequence_deck(f_i_hz, applied, changes, stop, step):
    """The MMD delay deck with the moduli applied changed at the times given; it ends at the div
    rise that closes the last period."""
    period = 1 / f_i_hz
    edge = mmd_check.EDGE
    nets = ["clock_mid", "clk", "copy_mid", "clk_copy", "rst_n", "div", *[f"m{bit}" for bit in range(4)]]
    closing = len(applied) + 1
    return "\n".join([
        "Vbench VDD 0 pwl(0 0 200p {vdd})",
        "Vmmd mmd_supply 0 pwl(0 0 200p {vdd})",
        f"Vclock clock_source 0 pulse(0 {{vdd}} 300p {edge} {edge} {period / 2 - edge:.6e} {period:.6e})",
        "Xdrive1 clock_source clock_mid VDD 0 mmd_inverter pfins=2 nfins=2",
        "Xdrive2 clock_mid clk VDD 0 mmd_inverter pfins=4 nfins=3",
        "Xcopy1 clock_source copy_mid VDD 0 mmd_inverter pfins=2 nfins=2",
        "Xcopy2 copy_mid clk_copy VDD 0 mmd_inverter pfins=4 nfins=3",
        "Xdummy clk_copy VDD 0 clock_dummy",
        f"Vreset reset_source 0 pwl(0 {{vdd}} {MMD_RELEASE:.6e} {{vdd}} {MMD_RELEASE + edge:.6e} 0)",
        "Xreset reset_source rst_n VDD 0 mmd_inverter",
        mmd_check.bit_sources(list(applied), list(changes), stop),
        "Xmmd clk m0 m1 m2 m3 rst_n div mmd_supply 0 mmd",
        "Xload div div_load VDD 0 mmd_inverter pfins=4 nfins=4",
        "Cload div_load 0 {cwire}",
        *[f"Cwire_{net} {net} 0 {{cwire}}" for net in nets],
        f".options {MMD_OPTIONS} autostop",
        # the run ends at the div rise that closes the last measured period
        f".meas tran closing_rise when v(div)={{vdd/2}} rise={closing} td={MMD_RELEASE:.4e}",
        f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        ".control",
        "run",
        "set filetype=ascii",
        "wrdata waves.txt v(clk) v(div)",
        "quit",
        ".endc",
    ])


def mmd_waves(corner, name, f_i_hz, stop, applied=(MMD_MODULUS,), changes=()):
    """Time, clock and div of the MMD delay deck. A step that stalls at the kit's fast edges is
    retried at 1 ps."""
    for step in (MMD_STEP, 1e-12):
        try:
            spice.simulate(corner, name, mmd_sequence_deck(f_i_hz, applied, changes, stop, step))
            break
        except SimulationError:
            log = (corner.folder / name / "run.log").read_text().lower()
            if step == 1e-12 or "timestep too small" not in log:
                raise
    data = two_vectors(corner, name, "waves.txt")
    time, clock, div = data[:, 0], data[:, 1], data[:, 3]
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], clock[keep], div[keep]


def mmd_delay(corner, f_i_hz):
    """Clock-to-div delay of the transistor MMD at this corner (s), over the first whole div
    period at MMD_MODULUS after reset."""
    stop = MMD_RELEASE + (MMD_MODULUS + 2) / f_i_hz
    name = f"mmd_delay_{round(f_i_hz / 1e6)}mhz"
    time, clock, div = mmd_waves(corner, name, f_i_hz, stop)
    level = corner.vdd / 2
    rises = measure.edges(time, div, level)
    rises = rises[rises > MMD_RELEASE]
    cycles = mmd_check.div_cycles(
        measure.edges(time, clock, level), rises, measure.edges(time, div, level, rising=False)
    )
    if not cycles or any(c["clocks"] != MMD_MODULUS for c in cycles):
        raise SimulationError(f"mmd at modulus {MMD_MODULUS} gave {[c['clocks'] for c in cycles]} clocks")
    return float(np.median([c["delay"] for c in cycles]))


def high_times(div_rises, div_falls):
    """div's high time in each whole period, from a rise to the one fall before the next rise (s)."""
    rises = np.asarray(div_rises, dtype=float)
    falls = np.asarray(div_falls, dtype=float)
    if rises.size < 2:
        raise measure.MeasurementError("fewer than two div rising edges")
    if not (np.all(np.isfinite(rises)) and np.all(np.isfinite(falls))) or np.any(np.diff(rises) <= 0):
        raise measure.MeasurementError("div edge times are garbled")
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise measure.MeasurementError("a div period without exactly one falling edge")
        highs.append(inside[0] - start)
    return np.array(highs)


def mmd_high_time(corner, f_i_hz, moduli=mmd_check.MODULI):
    """Shortest div high time (s) over one period at each modulus, from a reset released at
    MMD_RELEASE. Each change comes half a period after the rise that the clock count puts
    there, and a period whose count differs from its modulus fails."""
    moduli = list(moduli)
    period = 1 / f_i_hz
    edge = mmd_check.EDGE
    first_clock = 300e-12 + edge / 2 + period * math.ceil((MMD_RELEASE + edge - 300e-12) / period)
    rises = first_clock + period * np.concatenate(([0], np.cumsum(moduli)))
    changes = [rises[j] + moduli[j] * period / 2 for j in range(len(moduli) - 1)]
    name = f"mmd_high_{round(f_i_hz / 1e6)}mhz"
    time, clock, div = mmd_waves(corner, name, f_i_hz, rises[-1] + 2 * period, moduli, changes)
    level = corner.vdd / 2
    div_rises = measure.edges(time, div, level)
    div_rises = div_rises[div_rises > MMD_RELEASE][: len(moduli) + 1]
    div_falls = measure.edges(time, div, level, rising=False)
    cycles = mmd_check.div_cycles(measure.edges(time, clock, level), div_rises, div_falls)
    wrong = mmd_check.sequence_errors(moduli, cycles)
    if wrong:
        raise SimulationError(f"mmd periods {wrong} of {moduli} miscounted")
    return float(high_times(div_rises, div_falls).min())


def pump_sweep_deck(code, start, stop, step):
    """The pump bench's current deck at one trim code, with vctrl swept by a DC source."""
    bits = " ".join(pump.code_bits(code))
    body = ["Vdd VDD 0 {vdd}", "Vss VSS 0 0", f"Vhold hold 0 {start:.6g}"]
    for side, levels in (("up", "VDD VSS"), ("dn", "VSS VDD")):
        body += [
            f"Xbias{side} VDD ibp{side} ibn_vco{side} ibn_dtc{side} ibn_smp{side} vmid{side} vlo{side} vhi{side} VDD VSS bias",
            f"Xcp{side} {levels} {bits} ibp{side} vctrl{side} vctrl{side} VSS VSS vmid{side} vlo{side} vhi{side} VDD VSS cp",
            f"Vsense{side} hold vctrl{side} 0",
        ]
    body += [
        f".options {pump.OPERATING_POINT}",
        ".control",
        f"dc Vhold {start:.6g} {stop:.6g} {step:.6g}",
        "let up = -i(Vsenseup)",
        "let dn = i(Vsensedn)",
        f"wrdata {PUMP_SWEEP} up dn",
        "quit",
        ".endc",
    ]
    return "\n".join(body)


def pump_sweep(corner, code, values):
    """Up and dn currents of one trim code at each vctrl (A), read off a DC sweep that spans
    them, since each point of a sweep starts from the one before and costs a twentieth of an
    operating point from rest."""
    values = np.asarray(values, dtype=float)
    start = np.floor((values.min() - PUMP_SWEEP_STEP) / PUMP_SWEEP_STEP) * PUMP_SWEEP_STEP
    stop = np.ceil((values.max() + PUMP_SWEEP_STEP) / PUMP_SWEEP_STEP) * PUMP_SWEEP_STEP
    name = f"pump_currents_{code}"
    spice.simulate(corner, name, pump_sweep_deck(code, start, stop, PUMP_SWEEP_STEP))
    path = corner.folder / name / PUMP_SWEEP
    if not path.exists():
        raise SimulationError(f"{name}: {PUMP_SWEEP} was not written")
    return sweep_currents(np.loadtxt(path, ndmin=2), values, name)


def sweep_currents(data, values, name="pump sweep"):
    """Up and dn currents at values from wrdata columns (vctrl, up, vctrl, dn)."""
    if data.ndim != 2 or data.shape[1] != 4 or data.shape[0] < 2:
        raise SimulationError(f"{name}: the sweep has the wrong shape")
    controls = data[:, 0]
    if not (np.all(np.isfinite(data)) and np.all(np.diff(controls) > 0) and np.array_equal(controls, data[:, 2])):
        raise SimulationError(f"{name}: the sweep's vctrl column is garbled")
    if values.min() < controls[0] or values.max() > controls[-1]:
        raise SimulationError(f"{name}: the sweep misses vctrl {values}")
    return np.interp(values, controls, data[:, 1]), np.interp(values, controls, data[:, 3])


def pump_currents(corner, vctrl_values):
    """Measured I_cp (A) of every trim code at each vctrl, as one list of codes a vctrl, from
    one swept deck a code."""
    values = np.array([float(v) for v in vctrl_values])
    if values.size == 0:
        raise ValueError("no vctrl values")
    sides = spice.run_many([(pump_sweep, (corner, code, values)) for code in ICP_CODES])
    return [[mean_current(up[k], dn[k]) for up, dn in sides] for k in range(values.size)]


def mean_current(up, dn):
    if not (np.isfinite(up) and np.isfinite(dn)) or up <= 0 or dn <= 0:
        raise measure.MeasurementError(f"pump currents up {up} and dn {dn} are not both positive")
    return float(up + dn) / 2


def icp_target(corner, k_f):
    """I_cp that puts the crossover I_cp R k_f f_ref / 2 pi at its design value."""
    if not (np.isfinite(k_f) and k_f > 0):
        raise measure.MeasurementError(f"k_f {k_f} is not positive")
    return 2 * math.pi * CROSSOVER_HZ / (FILTER_R * corner.rscale * k_f * REFERENCE_HZ)


def nearest_code(currents, target):
    """Trim code whose current is nearest the target on a log scale, and that current."""
    currents = [float(i) for i in currents]
    if len(currents) != len(ICP_CODES) or not all(np.isfinite(i) and i > 0 for i in currents):
        raise measure.MeasurementError(f"need {len(ICP_CODES)} positive pump currents, got {currents}")
    if any(b <= a for a, b in zip(currents, currents[1:])):
        raise measure.MeasurementError("pump current does not rise with the trim code")
    code = min(ICP_CODES, key=lambda k: abs(math.log(currents[k] / target)))
    return code, currents[code]


# The offset deck's feedback edge comes through the DTC at a fixed code, driven as the dtc bench
# drives it and loaded as the loop loads fb, since the phase detector's offset moves with the edge
# it is given. Fine code 16 lies mid-way in the fine codes that the logic sends over the channels,
# which stay below one coarse step (25 fine steps at ss, 32 at tt), and the fine load alone sets
# the output's edge.
OFFSET_DTC_CODE = 16


def dtc_feedback(vdd, code=OFFSET_DTC_CODE):
    """Deck lines that take the offset deck's fb_source to the phase detector's fb pin through the
    DTC at one code, with its nets held at rest while the operating point is found."""
    pins = " ".join(f"code{k}" for k in range(10))
    lines = [
        "Xfeedback0 fb_source fb_mid VDD VSS dtc_inverter fins=2",
        "Xfeedback1 fb_mid fb_in VDD VSS dtc_inverter fins=4",
        f"Xdtc fb_in {pins} fb fb_last VDD VSS dtc",
        *[f"Cwire_{net} {net} VSS {{cwire}}" for net in ("fb_mid", "fb_in", "fb", "fb_last")],
        *[f"Vcode{k} code{k} 0 {{{'vdd' if bit else 0}}}" for k, bit in enumerate(dtc_code_bits(code))],
    ]
    held = {**dtc_rest_state(code, vdd), "fb_mid": vdd, "fb_in": 0.0, "fb": 0.0, "fb_last": 0.0}
    return lines + [f".ic v({node})={value:.4g}" for node, value in sorted(held.items())]


def feedback_lead(code0_delay, lsb, code=OFFSET_DTC_CODE):
    """The DTC's delay at a fine code (s), by which the offset deck's feedback source leads fb."""
    if not (0 <= code <= DTC_FINE_TOP and code0_delay > 0 and lsb > 0):
        raise measure.MeasurementError(f"code {code}, code-0 delay {code0_delay} and step {lsb} do not place fb")
    return code0_delay + code * lsb


def pump_offset(corner, code, vctrl, lead):
    """Locked static offset of the PFD and pump (s, positive when feedback lags) and the mean 20 to
    80% rise of fb (s), with fb from the DTC, whose delay is lead: the phase error at the phase
    detector's pins at which the net charge of a comparison is zero, from the pump bench's short
    comparisons."""
    name = f"pump_offset_{code}_{round(vctrl * 1e4):04d}"
    run = pump.short_run(corner, pump.OFFSET_ERRORS_PS, name, code, vctrl, options=PUMP_OFFSET_OPTIONS,
                         feedback=dtc_feedback(corner.vdd), lead=lead)
    return pump.zero_charge_error(run["errors"], run["charge"]), float(np.mean(run["fb_rise"]))


def filter_deck(frequencies):
    lines = ["Vsupply VDD 0 {vdd}", "Vprobe vctrl 0 dc {vdd/2} ac 1", "Xfilter vctrl integ VDD 0 loop_filter", ".control"]
    for index, frequency in enumerate(frequencies):
        lines += [
            f"ac lin 1 {frequency:.6g} {frequency:.6g}",
            "let admittance = -i(vprobe)",
            "let real_part = real(admittance)",
            "let imaginary_part = imag(admittance)",
            f"echo admittance_real_{index} = $&real_part",
            f"echo admittance_imag_{index} = $&imaginary_part",
        ]
    lines.append(".endc")
    return "\n".join(lines)


def filter_admittance(corner, frequencies=FILTER_FREQUENCIES):
    names = [f"admittance_{part}_{i}" for i in range(len(frequencies)) for part in ("real", "imag")]
    values = spice.simulate(corner, "model_filter", filter_deck(frequencies), measures=names)
    return np.array([values[f"admittance_real_{i}"] + 1j * values[f"admittance_imag_{i}"] for i in range(len(frequencies))])


def filter_model(r, c1, c2, frequencies):
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)


def fit_filter(frequencies, admittance):
    """R, C1 and C2 of C2 beside R in series with C1, from the admittance at vctrl."""
    frequencies = np.asarray(frequencies, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequencies.ndim != 1 or frequencies.shape != admittance.shape or frequencies.size < 3:
        raise measure.MeasurementError("need equal lists of three or more frequencies and admittances")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(admittance))):
        raise measure.MeasurementError("an admittance is not finite")
    omega = 2 * np.pi * frequencies
    low, high = np.argmin(frequencies), np.argmax(frequencies)
    total = admittance[low].imag / omega[low]
    c2 = admittance[high].imag / omega[high]
    r = 1 / admittance[high].real if admittance[high].real > 0 else -1.0
    if not (total > c2 > 0 and r > 0):
        raise measure.MeasurementError("the admittance is not that of C2 beside R in series with C1")
    start = np.log([r, total - c2, c2])

    def residuals(logs):
        error = (filter_model(*np.exp(logs), frequencies) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residuals, start, xtol=1e-14, ftol=1e-14)
    if np.max(np.abs(residuals(fit.x))) > 1e-3:
        raise measure.MeasurementError("the admittance does not fit C2 beside R in series with C1")
    return tuple(float(x) for x in np.exp(fit.x))


# force path: mid from rest until FORCE_LOW, then the low tap, then the high tap from
# FORCE_HIGH, each for the sequencer's 100-cycle wait
FORCE_LOW = 0.4e-6
FORCE_HIGH = 0.8e-6
FORCE_STOP = 1.2e-6
FORCE_STEP = 0.5e-9
FORCE_EDGE = 20e-12
FORCE_SAMPLES = 600
FORCE_NETS = ["force0_source", "force1_source", "force0", "force1", "ibp_cp", "vmid", "vlo", "vhi"]


def level_source(name, levels, times, edge=FORCE_EDGE):
    """A PWL source that starts at levels[0] and moves to levels[k] at times[k - 1]."""
    points = [f"0 {levels[0]}"]
    for before, after, time in zip(levels, levels[1:], times):
        points += [f"{time:.6e} {before}", f"{time + edge:.6e} {after}"]
    return f"V{name} {name} 0 pwl({' '.join(points)})"


def force_path_deck():
    """Bias, pump and loop filter with the force stepped from mid to the low tap and then to the
    high one, each force bit from an inverter as a logic output drives it; the pump's up and dn
    held low. The filter starts at rest at 0 V with mid forced, as after power-up, so the first
    span shows the follower's start from rest."""
    low, high = "{vdd}", "0"
    return "\n".join([
        "Vsupply VDD 0 {vdd}",
        "Ven en 0 {vdd}",
        "Xbias en ibp_cp ibn_vco ibn_dtc ibn_smp vmid vlo vhi VDD 0 bias",
        "Nibn_vco ibn_vco ibn_vco VDD VDD pmos_lvt l=40n nfin=4",
        "Nibn_dtc ibn_dtc ibn_dtc VDD VDD pmos_lvt l=40n nfin=4",
        "Nibn_smp ibn_smp ibn_smp VDD VDD pmos_lvt l=40n nfin=4",
        # force bits, inverted at their sources: mid is 10, low 01 and high 11 as (force1, force0)
        level_source("force0_source", [low, high, high], [FORCE_LOW, FORCE_HIGH]),
        level_source("force1_source", [high, low, high], [FORCE_LOW, FORCE_HIGH]),
        "Xforce0 force0_source force0 VDD 0 cp_inverter",
        "Xforce1 force1_source force1 VDD 0 cp_inverter",
        "Xcp 0 0 0 0 0 ibp_cp vctrl integ force0 force1 vmid vlo vhi VDD 0 cp",
        "Xfilter vctrl integ VDD 0 loop_filter",
        *[f"Cwire_{net} {net} 0 {{cwire}}" for net in FORCE_NETS],
        ".ic v(vctrl)=0 v(integ)=0",
        ".options method=trap",
        f".tran {FORCE_STEP:.3e} {FORCE_STOP:.6e} 0 {FORCE_STEP:.3e}",
        ".control",
        "run",
        "linearize v(vctrl) v(integ)",
        "set filetype=ascii",
        "wrdata force.txt v(vctrl) v(integ)",
        "quit",
        ".endc",
    ])


def forced_wave(filter_values, source, taps, start, time):
    """vctrl of the filter driven from each tap in turn through source, from start = (vctrl,
    integrating node) at time[0]; taps holds (tap, time from which it drives) pairs. Within a
    tap's span the state is tap + V exp(lambda t) V^-1 (x0 - tap), with lambda and V the
    eigenvalues and eigenvectors of the driven filter."""
    time = np.asarray(time, dtype=float)
    rates, vectors = np.linalg.eig(force_matrix(filter_values, source))
    state = np.asarray(start, dtype=float)
    wave = np.empty(time.size)
    bounds = [begins for _, begins in taps[1:]] + [np.inf]
    origin = time[0]
    for (tap, _), end in zip(taps, bounds):
        inside = (time >= origin) & (time < end) if np.isfinite(end) else time >= origin
        weights = np.linalg.solve(vectors, state - tap)
        elapsed = time[inside] - origin
        wave[inside] = tap + (vectors[0] * weights) @ np.exp(np.outer(rates, elapsed))
        if np.isfinite(end):
            state = tap + vectors @ (weights * np.exp(rates * (end - origin)))
            origin = end
    return wave


def force_matrix(filter_values, source):
    """The filter with its integrating node driven through source, as (vctrl, integrating node)."""
    r, c1, c2 = filter_values
    return np.array([[-1 / (r * c2), 1 / (r * c2)], [1 / (r * c1), -(1 / source + 1 / r) / c1]])


def fit_force_path(time, vctrl, vint, filter_values, switch_times=(FORCE_LOW, FORCE_HIGH)):
    """Source resistance of the force path into the integrating node (ohm) and the two taps it
    drives toward (V), from vctrl after the force moves to the low tap and then to the high one. The filter is the AC
    fit's R, C1 and C2. Returns the resistance, the taps and the rms misfit (V)."""
    time, vctrl, vint = (np.asarray(x, dtype=float) for x in (time, vctrl, vint))
    if time.ndim != 1 or not (time.shape == vctrl.shape == vint.shape) or time.size < 50:
        raise measure.MeasurementError("the force path's waves need equal lists of 50 or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vctrl)) and np.all(np.isfinite(vint))):
        raise measure.MeasurementError("a force path sample is not finite")
    first, second = switch_times
    if not time[0] < first < second < time[-1] or np.any(np.diff(time) <= 0):
        raise measure.MeasurementError("the force path's waves do not span both force changes")
    grid = np.linspace(first, time[-1], FORCE_SAMPLES)
    grid = np.union1d(grid, [second])
    measured = np.interp(grid, time, vctrl)
    start = (measured[0], float(np.interp(first, time, vint)))
    low_guess = float(np.interp(second, time, vctrl))
    high_guess = float(vctrl[-1])

    def residuals(values):
        source, low, high = np.exp(values[0]), values[1], values[2]
        return forced_wave(filter_values, source, [(low, first), (high, second)], start, grid) - measured

    fit = least_squares(residuals, [np.log(300.0), low_guess, high_guess], x_scale=[1.0, 0.01, 0.01])
    source, low, high = float(np.exp(fit.x[0])), float(fit.x[1]), float(fit.x[2])
    misfit = float(np.sqrt(np.mean(residuals(fit.x) ** 2)))
    if not (fit.success and 10 < source < 1e6 and low < high):
        raise measure.MeasurementError(f"the force path does not fit a tap behind a resistance ({source:.4g} ohm)")
    return source, (low, high), misfit


def force_path_waves(corner):
    """Time, vctrl and the integrating node of the force path's transient at this corner."""
    name = "force_path"
    spice.simulate(corner, name, force_path_deck())
    data = two_vectors(corner, name, "force.txt")
    return data[:, 0], data[:, 1], data[:, 3]


def two_vectors(corner, name, file_name):
    """A run's wrdata file of two vectors, as columns of time and value twice."""
    path = corner.folder / name / file_name
    if not path.exists():
        raise SimulationError(f"{name}: no waveform file")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 4:
        raise SimulationError(f"{name}: waveform file has the wrong shape")
    return data


def settling_time_constant(filter_values, source):
    """The slow time constant (s) of the filter driven through the force path's source."""
    return float(-1 / np.max(np.linalg.eigvals(force_matrix(filter_values, source)).real))
