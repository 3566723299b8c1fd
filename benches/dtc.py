import re
import sys
from collections import OrderedDict

import numpy as np

from benches import early_trim, measure, spice

PERIOD = 4e-9
HIGH = 1.8e-9
# At ss with doubled wire loads last comes about 2 ns after the input at code 1023, so the decks
# that measure last hold the input high longer than the hazard runs do.
LAST_HIGH = 2.6e-9
# div is high four clocks at moduli 6 and 7, six at 8 and 9 and eight at 10. Modulus 7 runs at
# up to (8 + 1/64) x 250 MHz, on 8 + F dithered down, so it gives the plan's shortest high time,
# 2.0 ns, against 2.28 ns at 6 and 2.5 ns or more at 8 to 10
SHORTEST_HIGH_MODULUS = 7
SHORTEST_HIGH_CLOCK = (8 + 1 / 64) * 250e6
EDGE = 20e-12
START = 30e-12
SETTLE = 20e-12
STEP = "1p"
GAIN = 417e-12
FINE_BITS = 6
COARSE_TAPS = 16
FULL_CODE = 1023
FINE_TOP = (1 << FINE_BITS) - 1

COARSE_CODES = [k << FINE_BITS for k in range(COARSE_TAPS)]
FINE_CODES = list(range(1, FINE_TOP + 1))

# The operating point does not converge with the flip-flop loads unless the
# DTC's nets are held at their rest state (.ic) while it is found. The flip-flops
# still need gmin stepping, so the plain Newton attempt is skipped (noopiter).
OPTIONS = ".options method=trap abstol=1e-10 noopiter"

# A deck given every other node's rest voltage as a .nodeset finds its operating
# point in a few Newton steps, where gmin stepping took 2 to 3 s a deck. Its step
# is capped at 3 ps under ngspice's own truncation-error tolerances, and autostop
# ends it once its edges are measured. A delay moves by under 0.05 ps against a
# run at 1 ps.
FAST_STEP = "3p"
FAST_OPTIONS = ".options method=trap abstol=1e-10 trtol=7 chgtol=1e-14"
SOURCE_NODES = {"vdd", "vdtc", "vss", "source"} | {f"c{k}" for k in range(10)}


def code_bits(code):
    if not 0 <= code <= FULL_CODE or int(code) != code:
        raise ValueError(f"code {code} is not an integer from 0 to {FULL_CODE}")
    return [(int(code) >> k) & 1 for k in range(10)]


def delay_code(delay, lsb, coarse_step_lsb):
    """Code for a delay, mapped onto coarse and fine as the logic does it."""
    if not (lsb > 0 and coarse_step_lsb > 0 and delay >= 0):
        raise measure.MeasurementError("delay, step and coarse step must be positive")
    steps = delay / lsb
    coarse = min(int(steps // coarse_step_lsb), COARSE_TAPS - 1)
    fine = int(round(steps - coarse * coarse_step_lsb))
    return (coarse << FINE_BITS) | min(max(fine, 0), FINE_TOP)


def straight_line_deviation(values):
    """Largest deviation of equally spaced values from their least-squares line."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise measure.MeasurementError("need three or more values")
    if not np.all(np.isfinite(values)):
        raise measure.MeasurementError("a value is not finite")
    index = np.arange(values.size)
    slope, offset = np.polyfit(index, values, 1)
    return float(np.max(np.abs(values - (slope * index + offset))))


def mean_step(values):
    """Mean step of a sweep from its end points; the sweep must rise."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError("need two or more finite values")
    step = (values[-1] - values[0]) / (values.size - 1)
    if step <= 0:
        raise measure.MeasurementError("delay does not grow with code")
    return float(step)


def extra_edges(input_rises, output_rises):
    """Output rising edges beyond one for each input rising edge.

    Each input edge owns the output edges up to the next input edge. An input
    edge with no output edge is an error, not a count."""
    inputs = np.sort(np.asarray(input_rises, dtype=float))
    outputs = np.asarray(output_rises, dtype=float)
    if inputs.size == 0:
        raise measure.MeasurementError("no input edge")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise measure.MeasurementError("an edge time is not finite")
    bounds = np.append(inputs, np.inf)
    extra = 0
    for start, stop in zip(bounds[:-1], bounds[1:]):
        count = int(np.count_nonzero((outputs >= start) & (outputs < stop)))
        if count == 0:
            raise measure.MeasurementError(f"no output edge after the input edge at {start:.4g} s")
        extra += count - 1
    return extra


def rest_state(code, vdd, name="xdtc"):
    """Voltages of the DTC's nets with in low."""
    high = {"r0", "o0", "reset", "both", "e2", "e4", "xlast_both.stack"}
    low = {"l0", "mx", "f", "release", "e1", "e3"}
    high |= {f"t{k}" for k in range(COARSE_TAPS)}
    low |= {f"u{k}" for k in range(COARSE_TAPS)} | {f"xstage{k}.s" for k in range(1, COARSE_TAPS)}
    low |= {f"m1_{j}" for j in range(8)} | {f"m2_{j}" for j in range(4)} | {f"m3_{j}" for j in range(2)}
    low |= {f"w{b}" for b in range(FINE_BITS)}
    bits = code_bits(code)
    for k in range(FINE_BITS, 10):
        (high if bits[k] else low).add(f"s{k}")
        (low if bits[k] else high).add(f"p{k}")
    for k in range(FINE_BITS):
        (high if bits[k] else low).add(f"g{k}")
        (low if bits[k] else high).add(f"a{k}")
    state = {f"{name}.{node}": vdd for node in high}
    state.update({f"{name}.{node}": 0.0 for node in low})
    return state


def node_voltages(log):
    """Node voltages from an ngspice 'print all' listing, without device-internal nodes or branch currents."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^([a-z_][\w.]*) = ([-+0-9.e]+)$", line.strip().lower())
        if match:
            values[match.group(1)] = float(match.group(2))
    if not any(name.startswith("xdtc.") for name in values):
        raise measure.MeasurementError("no DTC nodes in the listing")
    return values


def rest_listing(corner):
    """Every node's voltage with the DTC at rest at code 0, from one operating point."""
    lines = common_lines(0, corner.vdd)
    lines += [f"Vc{k} c{k} 0 0" for k in range(10)]
    lines += [OPTIONS, ".control", "op", "print all", "quit", ".endc"]
    spice.simulate(corner, "dtc_rest", "\n".join(lines))
    return node_voltages((corner.folder / "dtc_rest" / "run.log").read_text())


def nodeset_lines(rest, held):
    """A .nodeset for each listed node that no source drives and no .ic holds."""
    skip = SOURCE_NODES | {node.lower() for node in held}
    return [
        f".nodeset v({node})={value:.6g}"
        for node, value in sorted(rest.items())
        if node not in skip and not node.startswith("register")
    ]


def held_nodes(code, vdd):
    state = rest_state(code, vdd)
    state.update({"in": 0.0, "div": vdd, "out": 0.0, "last": 0.0})
    return state


def analysis_lines(stop, rest, code, autostop=False):
    if rest is None:
        return [OPTIONS, f".tran {STEP} {stop:.4g} 0 {STEP}"]
    options = FAST_OPTIONS + (" autostop" if autostop else "")
    return nodeset_lines(rest, held_nodes(code, 0.0)) + [options, f".tran {FAST_STEP} {stop:.4g} 0 {FAST_STEP}"]


def common_lines(code, vdd, high=HIGH):
    """Divider output stage, DTC, phase detector load and rest state."""
    pins = " ".join(f"c{k}" for k in range(10))
    lines = [
        "Vdd VDD 0 {vdd}",
        "Vdtc vdtc 0 {vdd}",
        "Vss VSS 0 0",
        f"Vsource source 0 pulse(0 {{vdd}} {START} {EDGE} {EDGE} {high} {PERIOD})",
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
    lines += [f".ic v({node})={value:.4g}" for node, value in sorted(held_nodes(code, vdd).items())]
    return lines


def static_deck(code, stop, vdd, power=False, rest=None, last=False):
    lines = common_lines(code, vdd, LAST_HIGH if last and not power else HIGH)
    lines += [f"Vc{k} c{k} 0 {{{'vdd' if bit else 0}}}" for k, bit in enumerate(code_bits(code))]
    lines += analysis_lines(stop, rest, code, autostop=True)
    lines += [
        f".meas tran delay trig v(in) val={{vdd/2}} rise=1 targ v(out) val={{vdd/2}} rise=1 td={SETTLE}",
        ".meas tran input when v(in)={vdd/2} rise=1",
    ]
    measures = ["delay", "input"]
    if power or last:
        lines.append(f".meas tran last trig v(in) val={{vdd/2}} rise=1 targ v(last) val={{vdd/2}} rise=1 td={SETTLE}")
        measures.append("last")
    if power:
        lines.append(f".meas tran current avg i(vdtc) from={START} to={START + PERIOD}")
        measures.append("current")
    return "\n".join(lines), measures


def static_stop(code):
    # a coarse tap costs at most 100 ps and a fine step 3.5 ps at the slow corner with doubled wire loads
    return START + 0.45e-9 + (code >> FINE_BITS) * 0.1e-9 + (code & FINE_TOP) * 3.5e-12


def run_static(corner, code, stop, power=False, rest=None, last=False, prefix=""):
    """Delay of one static code; rest, a listing from rest_listing, gives the fast deck."""
    body, measures = static_deck(code, stop, corner.vdd, power, rest, last)
    return code, spice.simulate(corner, f"{prefix}code{code}", body, measures)


def last_stop():
    # last trails the largest code's output by the phase detector's early flag, at most 0.4 ns
    return static_stop(FULL_CODE) + 0.4e-9


def characterise(corner, rest=None):
    """Every coarse tap and every fine code, for the linearity sweep outside CI."""
    # three short runs bound the others, so that each run stops soon after its edge
    first_codes = (0, FINE_TOP, COARSE_CODES[-1])
    first = dict(spice.run_many([(run_static, (corner, code, static_stop(code), False, rest)) for code in first_codes]))
    edge = first[0]["input"] + first[0]["delay"]
    tap = (first[COARSE_CODES[-1]]["delay"] - first[0]["delay"]) / (COARSE_TAPS - 1)
    step = (first[FINE_TOP]["delay"] - first[0]["delay"]) / FINE_TOP

    def stop(code):
        return edge + 1.1 * (tap * (code >> FINE_BITS) + step * (code & FINE_TOP)) + 30e-12

    jobs = [(run_static, (corner, FULL_CODE, START + PERIOD + 0.1e-9, True, rest))]
    jobs += [(run_static, (corner, code, stop(code), False, rest)) for code in COARSE_CODES + FINE_CODES if code not in first]
    results = {**first, **dict(spice.run_many(jobs))}

    delays = {code: results[code]["delay"] * 1e12 for code in sorted(results)}
    coarse = [delays[code] for code in COARSE_CODES]
    fine = [delays[code] for code in [0] + FINE_CODES]
    table = OrderedDict()
    table["delays_ps"] = delays
    table["input_s"] = results[0]["input"]
    table["last_ps"] = results[FULL_CODE]["last"] * 1e12
    table["lsb_ps"] = mean_step(fine)
    table["coarse_step_ps"] = mean_step(coarse)
    table["coarse_step_lsb"] = table["coarse_step_ps"] / table["lsb_ps"]
    table["range_ps"] = delays[FULL_CODE] - delays[0]
    table["coarse_inl_ps"] = straight_line_deviation(coarse)
    table["fine_inl_ps"] = straight_line_deviation(fine)
    table["power_uw"] = -results[FULL_CODE]["current"] * corner.vdd * 1e6
    return table


def scale(corner, rest, prefix=""):
    """Range, fine step and coarse step from the codes 0, 63 and 1023, and the delay to last at
    codes 0 and 1023.

    The coarse step is taken between 63 and 1023, both with every fine load on,
    which spans the same fifteen taps as 0 to 960."""
    codes = (0, FINE_TOP, FULL_CODE)
    ends = (0, FULL_CODE)
    jobs = [
        (run_static, (corner, code, last_stop() if code in ends else static_stop(code), False, rest, code in ends, prefix))
        for code in codes
    ]
    results = dict(spice.run_many(jobs))
    delays = {code: results[code]["delay"] * 1e12 for code in codes}
    table = OrderedDict()
    table["delays_ps"] = delays
    table["input_s"] = results[0]["input"]
    table["last_ps"] = results[FULL_CODE]["last"] * 1e12
    table["last_code0_ps"] = results[0]["last"] * 1e12
    table["lsb_ps"] = mean_step([delays[0], delays[FINE_TOP]]) / FINE_TOP
    table["coarse_step_ps"] = mean_step([delays[FINE_TOP], delays[FULL_CODE]]) / (COARSE_TAPS - 1)
    table["coarse_step_lsb"] = table["coarse_step_ps"] / table["lsb_ps"]
    table["range_ps"] = delays[FULL_CODE] - delays[0]
    return table


def estimated_delay(table, code):
    """Delay of a code (s) from the code-0 delay and the mean steps."""
    tap, fine = code >> FINE_BITS, code & FINE_TOP
    return (table["delays_ps"][0] + tap * table["coarse_step_ps"] + fine * table["lsb_ps"]) * 1e-12


def estimated_last(table, code):
    """Delay of last at a code (s): tap 15's path or the code's output, whichever is later, as the
    model's plant takes it."""
    trail = table["last_ps"] - table["delays_ps"][FULL_CODE]
    return max(table["last_code0_ps"] * 1e-12, estimated_delay(table, code) + trail * 1e-12)


def last_margin(last_code0, out_code0, last_full, out_full, fb_to_early):
    """Smallest lead of last over the output plus the early flag's delay at codes 0 and 1023, all in one unit."""
    values = np.array([last_code0, out_code0, last_full, out_full, fb_to_early], dtype=float)
    if values.size != 5 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError("an edge time is missing or not finite")
    if not (0 < out_code0 < out_full and fb_to_early > 0):
        raise measure.MeasurementError("the outputs must rise with the code, after the input, and early after fb")
    return float(min(last_code0 - out_code0, last_full - out_full) - fb_to_early)


def edge_delays(table, fb_to_early):
    """Last at codes 0 and 1023, out at 1023, fb to early, and the delays of codes 0, 63 and 1023
    (s), for the model's plant."""
    return {
        "last_code0": table["last_code0_ps"] * 1e-12,
        "last_top": table["last_ps"] * 1e-12,
        "output_top": table["delays_ps"][FULL_CODE] * 1e-12,
        "fb_to_early": fb_to_early,
        "delays": {code: delay * 1e-12 for code, delay in table["delays_ps"].items()},
    }


def largest_code(table, period):
    """The code whose delay over code 0 is nearest 1.25 I periods, the most that the logic sends
    on a channel of that period."""
    reach = 1.25 * period * 1e12
    tap = min(int(reach // table["coarse_step_ps"]), COARSE_TAPS - 1)
    fine = min(max(round((reach - tap * table["coarse_step_ps"]) / table["lsb_ps"]), 0), FINE_TOP)
    return (tap << FINE_BITS) | fine


def div_high_margin(table, div_high, period):
    """div's high time less last at the largest code sent on a channel of that I period (s)."""
    if not (np.isfinite(div_high) and div_high > 0 and period > 0):
        raise measure.MeasurementError(f"div high time {div_high} at period {period} is not a positive time")
    return div_high - estimated_last(table, largest_code(table, period))


def stray_edges(input_rises, input_falls, output_rises, output_falls):
    """Output edges beyond one rise for each input pulse.

    A pulse owns the output edges from its input rise to the next input rise. An
    extra output rise counts, and so does an output fall before the input has
    fallen, so that a glitch counts once and an output that drops and stays low
    counts too. An input pulse with no output rise is an error, not a count."""
    rises = np.sort(np.asarray(input_rises, dtype=float))
    falls = np.sort(np.asarray(input_falls, dtype=float))
    out_rises = np.asarray(output_rises, dtype=float)
    out_falls = np.asarray(output_falls, dtype=float)
    if rises.size == 0:
        raise measure.MeasurementError("no input edge")
    for edges in (rises, falls, out_rises, out_falls):
        if not np.all(np.isfinite(edges)):
            raise measure.MeasurementError("an edge time is not finite")
    bounds = np.append(rises, np.inf)
    total = 0
    for start, stop in zip(bounds[:-1], bounds[1:]):
        owned = out_rises[(out_rises >= start) & (out_rises < stop)]
        if owned.size == 0:
            raise measure.MeasurementError(f"no output edge after the input edge at {start:.4g} s")
        later = falls[(falls > start) & (falls < stop)]
        fall = later[0] if later.size else stop
        dropped = np.count_nonzero((out_falls > owned[0]) & (out_falls < fall))
        total += max(owned.size - 1, int(dropped))
    return total


# At ss with doubled wire loads the output falls about 0.4 ns after the input, once the reset
# line has returned the chain, so the fixed run goes on this long after the input's fall.
RETURN_WINDOW = 0.6e-9


def return_delay(input_fall, output_falls):
    """Delay from the input's fall to the output's next fall. No output fall after it is an error."""
    falls = np.sort(np.asarray(output_falls, dtype=float))
    if not (np.isfinite(input_fall) and np.all(np.isfinite(falls))):
        raise measure.MeasurementError("an edge time is not finite")
    later = falls[falls > input_fall]
    if later.size == 0:
        raise measure.MeasurementError(f"the output did not fall after the input fell at {input_fall:.4g} s")
    return float(later[0] - input_fall)


def hazard_deck(code_from, code_to, change, stop, vdd, name, rest=None):
    lines = common_lines(code_from, vdd)
    for k, (old, new) in enumerate(zip(code_bits(code_from), code_bits(code_to))):
        if old == new:
            lines.append(f"Vc{k} c{k} 0 {{{'vdd' if old else 0}}}")
            continue
        # code register output: an inverter fed with the opposite level
        before, after = ("0", "{vdd}") if old else ("{vdd}", "0")
        lines += [
            f"Vc{k} register{k} 0 pwl(0 {before} {change - EDGE / 2:.6g} {before} {change + EDGE / 2:.6g} {after})",
            f"Xregister{k} register{k} c{k} VDD VSS dtc_inverter fins=2",
            f"Cwireregister{k} register{k} VSS {{cwire}}",
        ]
    watch = max(k for k in range(10) if (code_from ^ code_to) >> k & 1)
    lines += analysis_lines(stop, rest, code_from)
    lines += [
        ".control",
        "set filetype=ascii",
        "run",
        f"write {name}.raw v(in) v(out) v(last) v(c{watch})",
        # quit ends the batch run here; without it ngspice runs the analysis a second time
        "quit",
        ".endc",
    ]
    return "\n".join(lines), f"v(c{watch})"


def run_hazard(corner, name, code_from, code_to, change, stop, rest=None):
    body, pin = hazard_deck(code_from, code_to, change, stop, corner.vdd, name, rest)
    spice.simulate(corner, name, body)
    wave = spice.read_raw(corner.folder / name / f"{name}.raw")
    keep = wave["time"] >= SETTLE
    time = wave["time"][keep]
    level = corner.vdd / 2

    def crossings(vector, rising):
        return measure.edges(time, wave[vector][keep], level, rising=rising)

    return {
        "in_rise": crossings("v(in)", True),
        "in_fall": crossings("v(in)", False),
        "out_rise": crossings("v(out)", True),
        "out_fall": crossings("v(out)", False),
        "last_rise": crossings("v(last)", True),
        "code": np.sort(np.concatenate([crossings(pin, True), crossings(pin, False)])),
    }


def hazard(corner, table, rest=None):
    """Code changes from q = 0.2 to q = 0.8 of a 417 ps gain in the first input pulse.

    The plan's timing changes the code 100 ps after out rises, the fixed timing
    100 ps after last rises at the early code, which trails tap 15 or that code's output. Returns the extra out edges of each. Each run ends
    once a glitch from its change would have shown: the plan's run after the
    edge has reached the late code's tap, the fixed run once the output has
    returned after the input's fall, so that a glitch on the return counts too."""
    early = delay_code(0.2 * GAIN, table["lsb_ps"] * 1e-12, table["coarse_step_lsb"])
    late = delay_code(0.8 * GAIN, table["lsb_ps"] * 1e-12, table["coarse_step_lsb"])
    if early == late:
        raise measure.MeasurementError("q = 0.2 and q = 0.8 map onto one code")
    t_in = table["input_s"]
    shortest = table["delays_ps"][0] * 1e-12
    plan_change = t_in + estimated_delay(table, early) + 100e-12
    fixed_change = t_in + estimated_last(table, early) + 100e-12
    cases = {
        "plan": (plan_change, t_in + estimated_delay(table, late) + 2 * shortest),
        "fixed": (fixed_change, max(fixed_change + 2 * shortest, t_in + HIGH + RETURN_WINDOW)),
    }
    jobs = [
        (run_hazard, (corner, f"hazard_{case}", early, late, change, stop, rest))
        for case, (change, stop) in cases.items()
    ]
    found = dict(zip(cases, spice.run_many(jobs)))

    result = {"early_code": early, "late_code": late}
    for case, edges in found.items():
        if edges["code"].size != 1:
            raise measure.MeasurementError(f"{case}: the code pin did not switch exactly once")
        if edges["in_rise"].size != 1 or edges["out_rise"].size == 0:
            raise measure.MeasurementError(f"{case}: no output edge for the input edge")
        change = edges["code"][0]
        if case == "plan" and abs(change - edges["out_rise"][0] - 100e-12) > 30e-12:
            raise measure.MeasurementError("plan case: the code did not change 100 ps after out rose")
        if case == "fixed":
            if edges["in_fall"].size == 0 or edges["last_rise"].size == 0:
                raise measure.MeasurementError("fixed case: the run ended before last rose or the input fell")
            last, fall = edges["last_rise"][0], edges["in_fall"][0]
            if not last + 50e-12 <= change <= fall - 100e-12:
                raise measure.MeasurementError("fixed case: the code did not change inside its window")
            result["fixed_window_ps"] = (fall - 100e-12 - last - 50e-12) * 1e12
            result["return_ps"] = return_delay(fall, edges["out_fall"]) * 1e12
        result[case] = stray_edges(edges["in_rise"], edges["in_fall"], edges["out_rise"], edges["out_fall"])
    return result


def summary(table, found, fb_to_early, div_high):
    figures = OrderedDict()
    figures["range_ps"] = table["range_ps"]
    figures["lsb_ps"] = table["lsb_ps"]
    figures["coarse_step_ps"] = table["coarse_step_ps"]
    figures["coarse_step_lsb"] = table["coarse_step_lsb"]
    if found is not None:
        figures["extra_edges"] = found["fixed"]
        figures["extra_edges_plan_timing"] = found["plan"]
        figures["code_window_ps"] = found["fixed_window_ps"]
    figures["last_ps"] = table["last_ps"]
    figures["last_code0_ps"] = table["last_code0_ps"]
    if found is not None:
        figures["return_ps"] = found["return_ps"]
    figures["fb_to_early_ps"] = fb_to_early * 1e12
    delays = table["delays_ps"]
    figures["last_margin_ps"] = last_margin(
        table["last_code0_ps"], delays[0], table["last_ps"], delays[FULL_CODE], fb_to_early * 1e12
    )
    if div_high is not None:
        figures["div_high_ps"] = div_high * 1e12
        figures["div_high_margin_ps"] = div_high_margin(table, div_high, 1 / SHORTEST_HIGH_CLOCK) * 1e12
    return figures


def linearity_summary(table):
    figures = OrderedDict()
    figures["range_ps"] = table["range_ps"]
    figures["lsb_ps"] = table["lsb_ps"]
    figures["coarse_step_ps"] = table["coarse_step_ps"]
    figures["coarse_inl_ps"] = table["coarse_inl_ps"]
    figures["fine_inl_ps"] = table["fine_inl_ps"]
    figures["inl_ps"] = max(table["coarse_inl_ps"], table["fine_inl_ps"])
    figures["power_uw"] = table["power_uw"]
    return figures


def measured(corner, hazards=True):
    rest = rest_listing(corner)
    table = scale(corner, rest)
    return table, hazard(corner, table, rest) if hazards else None


def figures(corner):
    # blocks imports this module, so it is imported here
    from benches import blocks

    # The single-edge and div high rows are judged at the corner's own wire loads only, so the
    # doubled-wire run measures range, steps and last's margin without the hazard and MMD runs.
    nominal = spice.nominal_wires(corner)
    jobs = [(measured, (corner, nominal)), (early_trim.fb_to_early, (corner,))]
    if nominal:
        jobs.append((blocks.mmd_high_time, (corner, SHORTEST_HIGH_CLOCK, (SHORTEST_HIGH_MODULUS,))))
    (table, found), fb_to_early, *div_high = spice.run_many(jobs, workers=len(jobs))
    return summary(table, found, fb_to_early, div_high[0] if div_high else None)


def main():
    corner = spice.corner()
    try:
        figures = linearity_summary(characterise(corner, rest_listing(corner)))
    except spice.SimulationError as exc:
        print(f"simulation failed: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
