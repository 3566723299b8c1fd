import dataclasses
import math
import re
import sys

import numpy as np

from benches import measure, spice

CODES = range(8)
# trim design: I_cp = ICP_UNIT x ICP_STEP^code at 0.7 V and rscale 1 (20 uA x 24 / 55 at code 0)
ICP_UNIT = 8.73e-6
ICP_STEP = 1.155
# code 3.5 gives the 1.7 MHz crossover at this k_f (per V), from the pump measured at tt
TRIM_CENTRE_KF = 0.730
TRIM_CENTRE_CODE = 3.5
PERIOD = 4e-9
FIRST_EDGE = 1e-9
SWEEP_PS = [-30, -20, -10, -5, 0, 5, 10, 20, 30]
FLAG_PS = [20, -20, 40, -40, 60, -60, 100, -100]
RESET_RELEASE = 0.3e-9
SHORT_FIRST = 0.4e-9
SHORT_PERIOD = 0.5e-9
SHORT_WINDOW = 0.35e-9
SHORT_STEP = 3.7e-12
OFFSET_ERRORS_PS = [-30, 30]
# fb from the 2-fin driver, a fast edge that characterises the phase detector and pump alone
FEEDBACK_DRIVER = ("Xfb_driver fb_source fb VDD VSS pump_driver",)
MISMATCH_SIGMA = 10e-3
SEEDS = range(1, 9)
# the early flop's trim at the logic's reset preset
EARLY_TRIM = 16
# the logic's code lines change after the operating point, as at a preset start
CODE_STEP_AT = 0.1e-9
CODE_STEP_STOP = 30e-9
CODE_STEP_TOLERANCE = 0.01
CODE_STEPS = [(0, 7), (7, 0)]
# Plain Newton fails at ss and 0 C, and so does gmin stepping at the default iteration limit.
# The trim segments that are off leave their drains on leakage alone, and with two pumps in a
# deck at code 7 gmin and source stepping both stalled there. A 1 Tohm shunt on every node,
# 0.7 pA at most, lets them converge.
OPERATING_POINT = "noopiter itl1=500 rshunt=1e12"

DRIVER = """
.subckt pump_driver a y VDD VSS
NP1 x a VDD VDD pmos_lvt l=20n nfin=2
NN1 x a VSS VSS nmos_lvt l=20n nfin=2
NP2 y x VDD VDD pmos_lvt l=20n nfin=2
NN2 y x VSS VSS nmos_lvt l=20n nfin=2
Cx x VSS {cwire}
.ends pump_driver
.subckt pump_load a VDD VSS
NP y a VDD VDD pmos_lvt l=20n nfin=2
NN y a VSS VSS nmos_lvt l=20n nfin=2
Cy y VSS {cwire}
.ends pump_load
"""


def nominal_current(corner, code):
    """Design value of I_cp at a corner: 16 uA x 1.155^code, scaled by VDD/0.7 over rscale."""
    if code not in CODES:
        raise ValueError(f"trim code {code} outside 0 to 7")
    return ICP_UNIT * ICP_STEP**code * (corner.vdd / 0.7) / corner.rscale


def trim_code(k_f):
    """I_cp trim code for a fractional VCO gain k_f (per V): I_cp R is fixed by design, so the
    code follows k_f alone, one code for each factor of ICP_STEP."""
    if not (np.isfinite(k_f) and k_f > 0):
        raise measure.MeasurementError(f"k_f {k_f} is not positive")
    code = math.floor(TRIM_CENTRE_CODE + math.log(TRIM_CENTRE_KF / k_f) / math.log(ICP_STEP) + 0.5)
    return min(max(code, CODES[0]), CODES[-1])


def code_bits(code):
    return ["VDD" if (code >> bit) & 1 else "VSS" for bit in range(3)]


def cp_currents(corner, code=None, vctrl_values=(0.2, 0.35, None), name="cp_currents"):
    """Up and dn currents of the pump with vctrl held by a DC source.

    code None runs every code, one deck a code. A vctrl of None stands for VDD - 0.2 V.
    Returns {code: {"vctrl": array, "up": array, "dn": array}} in volts and amperes."""
    codes = list(CODES) if code is None else [code]
    values = [corner.vdd - 0.2 if v is None else float(v) for v in vctrl_values]
    if not values:
        raise ValueError("no vctrl values")
    runs = spice.run_many([(code_currents, (corner, k, values, f"{name}_{k}")) for k in codes])
    return dict(zip(codes, runs))


def code_currents(corner, code, values, name):
    bits = " ".join(code_bits(code))
    body = ["Vdd VDD 0 {vdd}", "Vss VSS 0 0", f"Vhold hold 0 {values[0]:.6g}"]
    for side, levels in (("up", "VDD VSS"), ("dn", "VSS VDD")):
        body.append(f"Xbias{side} VDD ibp{side} ibn_vco{side} ibn_dtc{side} ibn_smp{side} vmid{side} vlo{side} vhi{side} VDD VSS bias")
        body.append(f"Xcp{side} {levels} {bits} ibp{side} vctrl{side} vctrl{side} VSS VSS vmid{side} vlo{side} vhi{side} VDD VSS cp")
        body.append(f"Vsense{side} hold vctrl{side} 0")
    body.append(f".options {OPERATING_POINT}")
    body.append(".control")
    for index, v in enumerate(values):
        body.append(f"alter Vhold dc={v:.6g}")
        body.append("op")
        for side in ("up", "dn"):
            body.append(f"let current = i(Vsense{side})")
            body.append(f"echo current_{side}_{index} = $&current")
    body.append(".endc")
    measures = [f"current_{side}_{i}" for side in ("up", "dn") for i in range(len(values))]
    result = spice.simulate(corner, name, "\n".join(body), measures=measures)
    # current into the held node is positive for up and negative for dn
    up = np.array([-result[f"current_up_{i}"] for i in range(len(values))])
    dn = np.array([result[f"current_dn_{i}"] for i in range(len(values))])
    return {"vctrl": np.array(values), "up": up, "dn": dn}


def code_step_body(corner, start, final, vhold, stop=CODE_STEP_STOP):
    """Two pumps on a held vctrl, one sourcing and one sinking, with the trim code stepped from
    start to final at CODE_STEP_AT behind transistor drivers."""
    for code in (start, final):
        if code not in CODES:
            raise ValueError(f"trim code {code} outside 0 to 7")
    body = ["Vdd VDD 0 {vdd}", "Vss VSS 0 0", f"Vhold hold 0 {vhold:.6g}"]
    for bit in range(3):
        before = "{vdd}" if start >> bit & 1 else "0"
        after = "{vdd}" if final >> bit & 1 else "0"
        ramp = CODE_STEP_AT + 15e-12
        body.append(f"Vicp{bit} icp{bit}_source 0 PWL(0 {before} {CODE_STEP_AT:.4e} {before} {ramp:.4e} {after})")
        body.append(f"Xicp{bit} icp{bit}_source icp{bit} VDD VSS pump_driver")
    for side, levels in (("up", "VDD VSS"), ("dn", "VSS VDD")):
        body.append(f"Xbias{side} VDD ibp{side} ibn_vco{side} ibn_dtc{side} ibn_smp{side} vmid{side} vlo{side} vhi{side} VDD VSS bias")
        body.append(f"Xcp{side} {levels} icp0 icp1 icp2 ibp{side} vctrl{side} vctrl{side} VSS VSS vmid{side} vlo{side} vhi{side} VDD VSS cp")
        body.append(f"Vsense{side} hold vctrl{side} 0")
    body += [
        f".options method=trap {OPERATING_POINT}",
        f".tran 1p {stop:.6e} 0 10p",
        ".control",
        "run",
        "set filetype=ascii",
        "write wave.raw i(Vsenseup) i(Vsensedn)",
        ".endc",
    ]
    return DRIVER + "\n".join(body)


def settling_time(time, up, dn, start, tolerance=CODE_STEP_TOLERANCE):
    """Time from start until the up current stays within tolerance of the dn current (s)."""
    time, up = measure._checked(time, up)
    _, dn = measure._checked(time, dn)
    if not time[0] <= start < time[-1]:
        raise measure.MeasurementError("the step falls outside the waveform")
    after = time >= start
    if np.any(up[after] <= 0) or np.any(dn[after] <= 0):
        raise measure.MeasurementError("a pump side does not conduct after the step")
    outside = np.nonzero(np.abs(up[after] / dn[after] - 1) > tolerance)[0]
    if outside.size and outside[-1] == np.count_nonzero(after) - 1:
        raise measure.MeasurementError("up and dn still apart at the end of the run")
    if not outside.size:
        return 0.0
    return float(time[after][outside[-1] + 1] - start)


def code_step(corner, start, final, vhold=None, name=None):
    """Settling time (s) of the up current onto the dn current after a trim code step."""
    vhold = corner.vdd / 2 if vhold is None else vhold
    name = name or f"code_step_{start}_{final}"
    spice.simulate(corner, name, code_step_body(corner, start, final, vhold))
    wave = spice.read_raw(corner.folder / name / "wave.raw")
    # current into the held node is positive for up and negative for dn
    return settling_time(wave["time"], -wave["i(vsenseup)"], wave["i(vsensedn)"], CODE_STEP_AT)


def code_steps(corner, vhold=None):
    """code_step for each pair of CODE_STEPS, in that order."""
    return spice.run_many([(code_step, (corner, start, final, vhold)) for start, final in CODE_STEPS])


def measured_current(corner, code, vctrl, name="measured_current"):
    """I_cp (A) at one trim code with vctrl held: the mean of the up and dn currents."""
    row = cp_currents(corner, code=code, vctrl_values=(vctrl,), name=name)[code]
    return mean_current(row["up"][0], row["dn"][0])


def trim_currents(corner, vctrl, name="trim_currents"):
    """I_cp (A) of every trim code with vctrl held, one DC deck a code, lowest code first."""
    table = cp_currents(corner, vctrl_values=(vctrl,), name=name)
    return [mean_current(table[k]["up"][0], table[k]["dn"][0]) for k in CODES]


def mean_current(up, dn):
    if not (np.isfinite(up) and np.isfinite(dn)) or up <= 0 or dn <= 0:
        raise measure.MeasurementError(f"pump currents up {up} and dn {dn} are not both positive")
    return float(up + dn) / 2


def current_errors(corner, table):
    """Worst up/dn mismatch and worst departure from the design value, as fractions."""
    mismatch = []
    departure = []
    for k, row in table.items():
        nominal = nominal_current(corner, k)
        up = np.asarray(row["up"], dtype=float)
        dn = np.asarray(row["dn"], dtype=float)
        if up.size == 0 or up.shape != dn.shape:
            raise measure.MeasurementError(f"code {k}: up and dn differ in length")
        mismatch.extend(2 * (up - dn) / (up + dn))
        departure.extend(up / nominal - 1)
        departure.extend(dn / nominal - 1)
    return measure.worst(mismatch), measure.worst(departure)


def fb_edges(errors_ps):
    """Reference and feedback rising-edge times for one comparison a cycle."""
    ref = FIRST_EDGE + PERIOD * np.arange(len(errors_ps))
    return ref, ref + np.asarray(errors_ps, dtype=float) * 1e-12


def pulse_train(edges, vdd, width=PERIOD / 2, slope=20e-12):
    points = [(0.0, 0.0)]
    for t in edges:
        points += [(t - slope / 2, 0.0), (t + slope / 2, vdd), (t + width - slope / 2, vdd), (t + width + slope / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def net_charges(time, current, centres, before, after):
    """Charge of current over [centre - before, centre + after] for each centre."""
    time, current = measure._checked(time, current)
    charges = []
    for c in np.asarray(centres, dtype=float):
        start, stop = c - before, c + after
        if start < time[0] or stop > time[-1]:
            raise measure.MeasurementError("charge window outside the waveform")
        inside = (time > start) & (time < stop)
        t = np.concatenate(([start], time[inside], [stop]))
        i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
        charges.append(float(np.trapezoid(i, t)))
    return np.array(charges)


def overlap_widths(time, up, dn, level, centres, span):
    """Time that up and dn are both above level near each centre (within span after it)."""
    widths = []
    for c in np.asarray(centres, dtype=float):
        rises = []
        falls = []
        for wave in (up, dn):
            r = measure.edges(time, wave, level, rising=True)
            f = measure.edges(time, wave, level, rising=False)
            r = r[(r >= c - span) & (r < c + span)]
            f = f[(f >= c - span) & (f < c + span)]
            if r.size != 1 or f.size != 1 or f[0] <= r[0]:
                raise measure.MeasurementError(f"no single pulse near {c:.4e} s")
            rises.append(r[0])
            falls.append(f[0])
        widths.append(min(falls) - max(rises))
    return np.array(widths)


def levels_at(time, wave, times, vdd):
    """Logic value (0 or 1) of wave at each time; a level between 30% and 70% of VDD fails."""
    time, wave = measure._checked(time, wave)
    values = np.interp(np.asarray(times, dtype=float), time, wave)
    if np.any((values > 0.3 * vdd) & (values < 0.7 * vdd)):
        raise measure.MeasurementError("logic level undecided")
    return (values >= 0.5 * vdd).astype(int)


def dead_zone_ratio(errors_ps, charges, inner_ps=10):
    """Slope of charge against error within +-inner_ps over the slope of the whole sweep.

    Near 1 when the transfer has no dead zone; near 0 when it is flat around zero."""
    e = np.asarray(errors_ps, dtype=float)
    q = np.asarray(charges, dtype=float)
    if e.shape != q.shape or e.size < 4 or not np.all(np.isfinite(q)):
        raise measure.MeasurementError("errors and charges must be equal finite arrays")
    inner = np.abs(e) <= inner_ps
    if np.count_nonzero(inner) < 2 or np.ptp(e[inner]) == 0:
        raise measure.MeasurementError("fewer than two distinct errors inside the inner span")
    whole = np.polyfit(e, q, 1)[0]
    if whole == 0:
        raise measure.MeasurementError("charge does not move with phase error")
    return float(np.polyfit(e[inner], q[inner], 1)[0] / whole)


def pfd_check(corner, code=3, vctrl=None, name="pfd_check", group=3):
    """PFD and pump on a held vctrl, with ref and fb behind transistor drivers at 250 MHz.

    The comparisons run in short decks of a warm-up cycle and `group` comparisons each.
    Returns reset pulse widths (ps), net charge per comparison (C) against phase error,
    early and in_window flags, and the supply power of pfd, cp and bias (W)."""
    vhold = corner.vdd / 2 if vctrl is None else vctrl
    errors = SWEEP_PS + FLAG_PS
    chunks = [errors[i:i + group] for i in range(0, len(errors), group)]
    jobs = [(comparison_run, (corner, chunk, code, vhold, f"{name}_{index}")) for index, chunk in enumerate(chunks)]
    runs = spice.run_many(jobs)
    merged = {key: np.concatenate([run[key] for run in runs]) for key in ("charge", "width", "early", "window")}
    power = {block: float(np.mean([run["power"][block] for run in runs])) for block in ("pfd", "cp", "bias")}
    return pfd_figures(corner, np.asarray(errors), merged, power, code)


def comparison_body(corner, ref_edges, fb_edge_times, code, vhold, stop, step=3.7e-12, width=PERIOD / 2, sigvt=0.0, probes=(), options=None, start=None, analysis=None, feedback=FEEDBACK_DRIVER):
    """Drivers, PFD, bias and pump on a held vctrl, with each rising edge of ref and of the
    feedback source given. feedback holds the lines that take fb_source to fb. They come last,
    so that the seeded draws of the phase detector, bias and pump do not move with them."""
    mismatch = f" sigvt={sigvt:.6g}" if sigvt else ""
    saved = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(early)", "v(in_window)", "i(Vhold)", "i(Vdd_pfd)", "i(Vdd_cp)", "i(Vdd_bias)", *probes]
    return DRIVER + "\n".join([
        "Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        "Vdd_pfd VDD_PFD 0 {vdd}",
        "Vdd_cp VDD_CP 0 {vdd}",
        "Vdd_bias VDD_BIAS 0 {vdd}",
        f"Vref ref_source 0 PWL({pulse_train(ref_edges, corner.vdd, width)})",
        f"Vfb fb_source 0 PWL({pulse_train(fb_edge_times, corner.vdd, width)})",
        f"Vrst rst_source 0 PWL(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 20e-12:.4e} {{vdd}})",
        "Xref_driver ref_source ref VDD VSS pump_driver",
        "Xrst_driver rst_source rst_n VDD VSS pump_driver",
        *[f"Vtrim{bit} trim{bit} 0 {{{'vdd' if EARLY_TRIM >> bit & 1 else 0}}}" for bit in range(5)],
        f"Xpfd ref fb rst_n up dn early in_window trim4 trim3 trim2 trim1 trim0 VDD_PFD VSS pfd{mismatch}",
        "Xearly_load early VDD VSS pump_load",
        "Xwindow_load in_window VDD VSS pump_load",
        f"Xbias VDD_BIAS ibp ibn_vco ibn_dtc ibn_smp vmid vlo vhi VDD_BIAS VSS bias{mismatch}",
        "Vsink ibn_vco 0 {vdd/2}",
        "Vsink2 ibn_dtc 0 {vdd/2}",
        "Vsink3 ibn_smp 0 {vdd/2}",
        f"Xcp up dn {' '.join(code_bits(code))} ibp vctrl vctrl VSS VSS vmid vlo vhi VDD_CP VSS cp{mismatch}",
        "Rhold vctrl held 50",
        "Cfilter vctrl 0 50f",
        f"Vhold held 0 {vhold:.6g}",
        *feedback,
        f".options method=trap {options or OPERATING_POINT}",
        *(f".nodeset v({node})={value:.9g}" for node, value in (start or {}).items()),
        *(analysis or [
            f".tran 1p {stop:.6e} 0 {step:.4g}",
            ".control",
            "run",
            "set filetype=ascii",
            "write wave.raw " + " ".join(saved),
            ".endc",
        ]),
    ])


def comparison_run(corner, chunk, code, vhold, name):
    errors = [0] + list(chunk)
    ref_edges, fb_edge_times = fb_edges(errors)
    # an odd stop time and maximum step keep ngspice from landing a step a few zeptoseconds
    # short of a source breakpoint or of the stop time, where it aborts on a too-small step
    stop = ref_edges[-1] + PERIOD + 13.7e-12
    spice.simulate(corner, name, comparison_body(corner, ref_edges, fb_edge_times, code, vhold, stop))
    wave = spice.read_raw(corner.folder / name / "wave.raw")
    t = wave["time"]
    half = corner.vdd / 2
    if measure.edges(t, wave["v(ref)"], half).size != len(errors) or measure.edges(t, wave["v(fb)"], half).size != len(errors):
        raise measure.MeasurementError(f"{name}: driver edges missing")
    edges = ref_edges[1:]
    start, stop = ref_edges[1] - PERIOD / 4, ref_edges[-1] + 3 * PERIOD / 4
    return {
        # i(Vhold) is positive for current that the pump pushes into the held node
        "charge": net_charges(t, wave["i(vhold)"], edges, PERIOD / 4, 3 * PERIOD / 4),
        "width": overlap_widths(t, wave["v(up)"], wave["v(dn)"], half, edges, 300e-12),
        "early": levels_at(t, wave["v(early)"], edges + 1e-9, corner.vdd),
        "window": levels_at(t, wave["v(in_window)"], edges + 1.5e-9, corner.vdd),
        "power": {
            block: measure.average_power(t, -wave[f"i(vdd_{block})"], corner.vdd, start, stop)
            for block in ("pfd", "cp", "bias")
        },
    }


def short_timing(count, lead=0.0):
    """Reference edges, the feedback source's high time and the period of the short run. Behind
    a feedback path of delay lead the source is high and low lead longer each, so that fb stays
    high as long after its edge as the driver's does, and the DTC's output, which falls some
    time after its input, is low again before the next comparison."""
    period = SHORT_PERIOD + 2 * lead
    first = max(SHORT_FIRST, lead + 50e-12)
    return first + period * np.arange(count), SHORT_PERIOD / 2 + lead, period


def short_run(corner, errors_ps, name, code=3, vhold=None, sigvt=0.0, probes=(), options=None, start=None,
              feedback=FEEDBACK_DRIVER, lead=0.0):
    """Comparisons from a reset release, with the net charge of each and the phase error at the
    phase detector's pins. The feedback source leads each edge by lead, the delay of its path
    to fb.

    The pump's charge has settled within 250 ps of a comparison at every corner, so a short
    period and window serve the reset pulse and the static offset."""
    vhold = corner.vdd / 2 if vhold is None else vhold
    ref_edges, width, period = short_timing(len(errors_ps), lead)
    fb_edge_times = ref_edges + np.asarray(errors_ps, dtype=float) * 1e-12 - lead
    stop = ref_edges[-1] + SHORT_WINDOW + 13.7e-12
    body = comparison_body(corner, ref_edges, fb_edge_times, code, vhold, stop, SHORT_STEP, width, sigvt, probes,
                           options, start, feedback=feedback)
    spice.simulate(corner, name, body)
    wave = spice.read_raw(corner.folder / name / "wave.raw")
    t = wave["time"]
    half = corner.vdd / 2
    rises = {}
    for net in ("v(ref)", "v(fb)"):
        rises[net] = measure.edges(t, wave[net], half)
        if rises[net].size != len(errors_ps):
            raise measure.MeasurementError(f"{name}: {net} edges missing")
    return {
        "charge": net_charges(t, wave["i(vhold)"], ref_edges, SHORT_PERIOD / 4, SHORT_WINDOW),
        "width": overlap_widths(t, wave["v(up)"], wave["v(dn)"], half, ref_edges, 300e-12),
        "errors": pin_errors(rises["v(ref)"], rises["v(fb)"], period / 2),
        "fb_rise": measure.rise_times(t, wave["v(fb)"], corner.vdd),
        "wave": wave,
    }


def pin_errors(reference, feedback, span):
    """Each feedback edge less the reference edge of its comparison (s), positive when feedback
    lags. The edges pair in order, and a pair further apart than span fails."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or reference.shape != feedback.shape:
        raise measure.MeasurementError(f"{reference.size} reference and {feedback.size} feedback edges")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(feedback))):
        raise measure.MeasurementError("an edge time is not finite")
    errors = np.sort(feedback) - np.sort(reference)
    if np.any(np.abs(errors) >= span):
        raise measure.MeasurementError(f"a feedback edge lies {span * 1e12:.0f} ps or more from its reference edge")
    return errors


def reset_pulse(corner, name="reset_pulse"):
    """Overlap of up and dn (s) at zero phase error: kit flip-flops, the pump's inputs as load."""
    return float(short_run(corner, [0], name)["width"][0])


def seeded(corner, seed, name):
    """The corner with its own header whose .option seed line gives this seed."""
    if not isinstance(seed, int) or seed < 1:
        raise ValueError(f"seed {seed} is not a positive integer")
    text = corner.header.read_text()
    lines = [line for line in text.splitlines() if not re.match(r"^\.option\s+seed\s*=", line.strip(), re.I)]
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(lines + [f".option seed={seed}"]) + "\n")
    return dataclasses.replace(corner, header=header, seed=seed)


def zero_charge_error(errors, charges):
    """Error (s) at which the straight line through (error, charge) crosses zero charge."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.size < 2 or errors.shape != charges.shape or not np.all(np.isfinite(charges)) or np.ptp(errors) == 0:
        raise measure.MeasurementError("need equal finite lists of two or more distinct errors and charges")
    slope, intercept = np.polyfit(errors, charges, 1)
    if not slope > 0:
        raise measure.MeasurementError("net charge does not rise with the feedback lag")
    return float(-intercept / slope)


def rest_listing(corner, code=3, vctrl=None, name="static_offset_rest", feedback=FEEDBACK_DRIVER, lead=0.0):
    """Node voltages (V) of the offset deck's operating point without mismatch, by node name."""
    vhold = corner.vdd / 2 if vctrl is None else vctrl
    ref_edges, width, _ = short_timing(len(OFFSET_ERRORS_PS), lead)
    fb_edge_times = ref_edges + np.array(OFFSET_ERRORS_PS) * 1e-12 - lead
    # KLU takes the gmin-stepping path in 302 to 504 iterations at tt, ss and ff against 537 to 906
    options = OPERATING_POINT + " klu"
    body = comparison_body(corner, ref_edges, fb_edge_times, code, vhold, 0, width=width, options=options,
                           analysis=[".control", "op", "print all", ".endc"], feedback=feedback)
    listing = spice.simulate(corner, name, body)
    nodes = {node: value for node, value in listing.items() if re.fullmatch(r"[a-z_][\w.]*", node)}
    if not {"vctrl", "ibp", "up", "dn"} <= nodes.keys():
        raise measure.MeasurementError(f"{name}: the operating point lists no pump nodes")
    return nodes


def static_offset(corner, seed, code=3, vctrl=None, sigvt=MISMATCH_SIGMA, start=None, feedback=FEEDBACK_DRIVER, lead=0.0):
    """Locked static offset (s, positive when feedback lags) of PFD, bias and pump with threshold
    mismatch from one seed: the phase error at the phase detector's pins at which the net charge
    of a comparison is zero. The feedback path carries no mismatch of its own.

    With start, the node voltages of rest_listing, the operating point begins from them by plain
    Newton, and the deck runs on KLU, at about half the cost."""
    name = f"static_offset_{seed}"
    options = None if start is None else "itl1=500 rshunt=1e12 klu"
    run = short_run(seeded(corner, seed, name), OFFSET_ERRORS_PS, name, code, vctrl, sigvt, options=options, start=start,
                    feedback=feedback, lead=lead)
    return zero_charge_error(run["errors"], run["charge"])


def static_offsets(corner, seeds, code=3, vctrl=None, feedback=FEEDBACK_DRIVER, lead=0.0):
    """static_offset for each seed, in the order given, each starting from the deck's operating
    point without mismatch."""
    seeds = list(seeds)
    if not seeds:
        raise ValueError("no seeds")
    start = rest_listing(corner, code, vctrl, feedback=feedback, lead=lead)
    jobs = [(static_offset, (corner, seed, code, vctrl, MISMATCH_SIGMA, start, feedback, lead)) for seed in seeds]
    return spice.run_many(jobs)


def pfd_figures(corner, errors, merged, power, code):
    sweep = slice(0, len(SWEEP_PS))
    flags = slice(len(SWEEP_PS), None)
    e = errors[sweep]
    charge = merged["charge"][sweep]
    widths = merged["width"]
    return {
        "errors_ps": e,
        "charge": charge,
        "offset_ps": float(charge[e == 0][0] / nominal_current(corner, code) * 1e12),
        "gain_ua": float(np.polyfit(e * 1e-12, charge, 1)[0] * 1e6),
        "dead_zone_ratio": dead_zone_ratio(e, charge),
        "reset_ps": widths[sweep] * 1e12,
        "reset_ps_min": float(np.min(widths) * 1e12),
        "reset_ps_max": float(np.max(widths) * 1e12),
        "flag_errors_ps": errors[flags],
        "early": merged["early"][flags],
        "in_window": merged["window"][flags],
        "power": power,
    }


def offset_spread(offsets):
    """Lowest, highest and standard deviation of a set of static offsets."""
    values = np.asarray(offsets, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError("need two or more finite offsets")
    return float(values.min()), float(values.max()), float(values.std(ddof=1))


def mismatch_report(corner, seeds):
    offsets = static_offsets(corner, seeds)
    low, high, sigma = offset_spread(offsets)
    cells = " ".join(f"{seed}:{o * 1e12:+.2f}" for seed, o in zip(seeds, offsets))
    return [
        f"static offset ps by seed (sigvt {MISMATCH_SIGMA * 1e3:.0f} mV) {cells}",
        f"static offset spread {low * 1e12:+.2f} to {high * 1e12:+.2f} ps, sigma {sigma * 1e12:.2f} ps",
    ]


def report(name):
    corner = spice.local_corner(name, folder=spice.ROOT / "build" / "pump" / name)
    lines = [f"corner {name}", f"reset pulse at zero error {reset_pulse(corner) * 1e12:.1f} ps"]
    table = cp_currents(corner)
    for k, row in table.items():
        nominal = nominal_current(corner, k)
        cells = " ".join(f"{v:.3f}V up {u * 1e6:.2f} dn {d * 1e6:.2f}" for v, u, d in zip(row["vctrl"], row["up"], row["dn"]))
        lines.append(f"code {k} nominal {nominal * 1e6:.2f} uA: {cells}")
    mismatch, departure = current_errors(corner, table)
    lines.append(f"worst up/dn mismatch {mismatch * 100:.2f}%  worst departure from nominal {departure * 100:.2f}%")
    check = pfd_check(corner)
    lines.append("reset pulse ps " + " ".join(f"{w:.1f}" for w in check["reset_ps"]))
    lines.append(f"reset pulse min {check['reset_ps_min']:.1f} max {check['reset_ps_max']:.1f} ps")
    lines.append("charge fC " + " ".join(f"{e:+d}:{q * 1e15:.3f}" for e, q in zip(check["errors_ps"], check["charge"])))
    lines.append(f"gain {check['gain_ua']:.2f} uA  offset {check['offset_ps']:.2f} ps  dead-zone ratio {check['dead_zone_ratio']:.3f}")
    lines.append("early " + " ".join(f"{e:+d}:{f}" for e, f in zip(check["flag_errors_ps"], check["early"])))
    lines.append("in_window " + " ".join(f"{e:+d}:{f}" for e, f in zip(check["flag_errors_ps"], check["in_window"])))
    lines.append("power uW " + " ".join(f"{b} {p * 1e6:.1f}" for b, p in check["power"].items()))
    steps = code_steps(corner)
    lines.append("trim step settling to 1% " + " ".join(f"{a} to {b}: {t * 1e9:.1f} ns" for (a, b), t in zip(CODE_STEPS, steps)))
    lines += mismatch_report(corner, SEEDS)
    return "\n".join(lines)


if __name__ == "__main__":
    for name in sys.argv[1:] or ["tt"]:
        print(report(name), flush=True)
