import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import blocks, cosim, measure, mmd_check, spice
from benches.behavioural import oscillator
from benches.spice import SimulationError

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
RATIO = 9.6
N_INT = 9
FRAC = round(0.6 * 65536)
STEP_PS = 70.0
SETTLING_CYCLES = 50
LOCKED_OFFSET_PS = 40.0
LOCKED_CYCLES = 10
JUMP_CYCLE = 5
CORRECTION_TOLERANCE = 0.25
DRIFT_LIMIT_PS = 0.5
# the loaded oscillator's period settles to 0.01 ps within 4 ns of start
DRIFT_FROM = 4e-9
# The locked run's first comparison meets the third feedback edge, near 8.4 ns, so that its
# drift is read over ten or more I periods after the ring has settled; the settling run's
# behavioural oscillator needs no such wait. A held run ends at the rise of the feedback edge it
# gives; each stop, its bound, leaves room for the DTC's delay at the slowest corner after the
# divider edge, which comes near 4 and 8 ns.
FIRST_FEEDBACK = 2
HELD_STOP = {1: 6.5e-9, 2: 9.5e-9}
# A placed run ends this long after its last compared reference edge, past the feedback edge
# that meets it while the loop is within its limits.
SETTLE_TAIL = 0.5e-9
LOCKED_TAIL = 0.2e-9
MODULUS_SETUP = 200e-12
REFERENCE_EDGE = 25e-12
# ngspice's own tolerances, stated so that no start-up setting tightens them: the loop decks' edges
# hold to a fraction of a picosecond at a 3 ps largest step, and a 1e-16 C chgtol with trtol=1
# gave steps under 1 ps all through the transistor loop, at three times the CPU
OPTIONS = "method=trap klu trtol=7 chgtol=1e-14"
# ngspice cuts trtol to 1 in a deck with XSPICE devices unless xtrtol is set. At 2 the
# all-transistor deck takes 16% fewer Newton iterations with no rejected steps, and its I edges
# move by 1.4 ps over 15 ns, which the held run and the locked run share. It stalled once at ff,
# so the later attempts keep trtol at 1 as the first release did.
TRANSISTOR_ATTEMPTS = ((3e-12, 2), (3e-12, 1), (2e-12, 1), (1e-12, 1))
# The settling deck keeps the start-up file's chgtol=1e-16. With ngspice's own chgtol its 3 ps run
# stalled at 57 ns at ff, and at 2e-16 C a 30 ns copy stalled at 8.3 ns at tt. xtrtol sets the
# truncation tolerance of a deck with XSPICE devices only where the deck's own trtol is above 1, so
# the deck states ngspice's own trtol and the attempts set xtrtol. At 3 a 30 ns copy took 31 to 33%
# fewer Newton iterations than at 1 at tt, ss and ff and moved fb by 0.83 ps at most, and 29 to 30%
# fewer with the DTC's reset return; at 4 fb moved by up to 2.1 ps at ss, and at 6 the copy
# stalled at 6.5 ns at tt. The whole run at 3 stalled at a kit flop's edge at tt and ff, where
# Newton failed at every shorter step, and a stall costs the attempt and its held run. At 2 the
# whole run went through at tt, ss and ff in 12 to 22% less CPU than at 1. A stall at xtrtol 2 comes
# from one failed solve on an edge and moves with the time points: at ff a copy placed 0.15 ps
# away went through at 20, 18 and 16 ps, so the first retry keeps xtrtol 2 under an 18 ps cap.
SETTLE_OPTIONS = "method=trap klu trtol=7"
SETTLE_STEPS = ((20e-12, 2), (18e-12, 2), (20e-12, 1), (3e-12, 1), (1e-12, 1))
LOGIC_RELEASE = 50e-12
MODULUS_BITS = cosim.MODULUS_NETS

DRIVERS = """
.subckt loop_driver a y VDD VSS
* 4 and 3 fins: a logic output or a pad receiver
Np y a VDD VDD pmos_lvt l=20n nfin=4
Nn y a VSS VSS nmos_lvt l=20n nfin=3
Cw y VSS {cwire}
.ends loop_driver
.subckt loop_pin a y VDD VSS
X1 a y VDD VSS loop_driver
* 1 fF: the fan-out of the logic's first cell, about two kit cell inputs of 0.5 to 0.6 fF. Left
* bare, its output switched within a 3 ps step at ff and failed Newton there.
Cfanout y VSS {1f*cscale}
.ends loop_pin
.subckt loop_buffer a y VDD VSS
X1 a mid VDD VSS loop_driver
X2 mid y VDD VSS loop_driver
Cw mid VSS {cwire}
.ends loop_buffer
.subckt loop_band_driver a y VDD VSS
* 32 and 24 fins: a band bit drives bank switch gates of up to 3040 fins
Np y a VDD VDD pmos_lvt l=20n nfin=32
Nn y a VSS VSS nmos_lvt l=20n nfin=24
Cy y VSS {cwire}
.ends loop_band_driver
"""


@dataclass
class Preset:
    band: int
    table: list
    vctrl: float
    k_f: float
    icp_code: int
    icp: float
    icp_target: float
    pump_offset: float
    fb_rise: float
    lsb: float
    coarse: float
    code0_delay: float
    mmd_delay: float
    gain: int
    coarse_step: int
    filter_values: tuple


def steps_and_offset(corner, code, vctrl):
    """The DTC's steps, then the pump offset with fb through the DTC, whose delay places the
    offset deck's feedback source."""
    steps = blocks.dtc_steps(corner)
    lsb, _, code0 = steps
    return steps, blocks.pump_offset(corner, code, vctrl, blocks.feedback_lead(code0, lsb))


def presets(corner):
    """Band, control voltage, I_cp trim, DTC gain, MMD delay and filter for channel 9.6, each
    measured at the corner by the block measurements that the model bench takes too."""
    target = RATIO * REFERENCE_HZ
    point = blocks.with_currents(corner, [blocks.tuning_point(corner, blocks.MidWindow(corner), RATIO)])[0]
    ((lsb, coarse, code0), (offset, fb_rise)), mmd_delay, admittance = spice.run_many([
        (steps_and_offset, (corner, point["icp_code"], point["vctrl"])),
        (blocks.mmd_delay, (corner, target)),
        (blocks.filter_admittance, (corner,)),
    ])
    gain = int(round(1 / target / lsb))
    coarse_step = int(round(coarse / lsb))
    if not (0 < gain <= 1023 and 0 < coarse_step <= 63):
        raise SimulationError(f"dtc gain {gain} or coarse step {coarse_step} out of the logic's range")
    return Preset(
        point["band"], point["table"], point["vctrl"], point["k_f"], point["icp_code"], point["icp"],
        blocks.icp_target(corner, point["k_f"]), offset, fb_rise, lsb, coarse, code0, mmd_delay, gain, coarse_step,
        blocks.fit_filter(blocks.FILTER_FREQUENCIES, admittance),
    )


def reference_edges(first, count, jump=0.0, jump_cycle=None):
    """Rising edge times of the reference source; from jump_cycle on, every edge is jump later."""
    edges = first + PERIOD * np.arange(count)
    if jump_cycle is not None:
        edges[jump_cycle:] += jump
    return edges


def reference_source(edges, vdd):
    """PWL of the reference source, 25 ps edges and half a period high from each rise."""
    points = [(0.0, 0.0)]
    for t in edges:
        high = t + REFERENCE_EDGE
        low = t + PERIOD / 2
        points += [(t, 0.0), (high, vdd), (low, vdd), (low + REFERENCE_EDGE, 0.0)]
    return "pwl(" + " ".join(f"{t:.9e} {v:.6g}" for t, v in points) + ")"


def common_lines(corner, preset, edges, pfd_release, vctrl, options=OPTIONS, sampler_diode=True):
    return f"""
Vsupply VDD 0 {{vdd}}
Vref ref_source 0 {reference_source(edges, corner.vdd)}
* 50 ohm source into the pad, squared by two inverters
Rref ref_source ref_pad {{50*rscale}}
Cref_pad ref_pad 0 {{20f*cscale}}
Xref ref_pad ref VDD 0 loop_buffer
Ven en 0 {{vdd}}
* the logic leaves reset first, so that its presets are out before the dividers start
Vlogic_reset logic_rst_n 0 pwl(0 0 {LOGIC_RELEASE:.6e} 0 {LOGIC_RELEASE + 20e-12:.6e} {{vdd}})
Vreset rst_n 0 pwl(0 0 0.3n 0 0.32n {{vdd}})
Vpfd_reset pfd_rst_n 0 pwl(0 0 {pfd_release:.6e} 0 {pfd_release + 20e-12:.6e} {{vdd}})
Xbias en ibp_cp ibn_vco ibn_dtc ibn_smp vmid vlo vhi VDD 0 bias
Xpfd ref fb pfd_rst_n up dn early in_window trim4 trim3 trim2 trim1 trim0 VDD 0 pfd
Xcp up dn icp0 icp1 icp2 ibp_cp vctrl integ force0 force1 vmid vlo vhi VDD 0 cp
Xfilter vctrl integ VDD 0 loop_filter
* the logic's clock and flag inputs, and the bias users' diodes
Xref_load ref ref_logic VDD 0 loop_pin
Xlast_load last last_clock VDD 0 loop_pin
Xearly_load early early_logic VDD 0 loop_pin
Xwindow_load in_window window_logic VDD 0 loop_pin
Clast last 0 {{cwire}}
{wire_loads(BETWEEN_BLOCKS)}Nibn_vco ibn_vco ibn_vco VDD VDD pmos_lvt l=40n nfin=4
Nibn_dtc ibn_dtc ibn_dtc VDD VDD pmos_lvt l=40n nfin=4
{SAMPLER_DIODE if sampler_diode else ""}* the filter at rest, so its integrating node sits at vctrl
.ic v(vctrl)={vctrl:.6f} v(integ)={vctrl:.6f}
.options {options}
"""


# the stand-in for monitor_fe's sampler diode, in a deck without the monitor
SAMPLER_DIODE = "Nibn_smp ibn_smp ibn_smp VDD VDD pmos_lvt l=40n nfin=4\n"

# nets between blocks that no block loads itself, as the block benches load them
BETWEEN_BLOCKS = ["fb", "up", "dn", "early", "in_window", "ibp_cp", "ibn_vco", "ibn_dtc", "ibn_smp", "vmid", "vlo", "vhi"]
BETWEEN_CLOCKS = ["ck", "ckb", "i", "q", "ib", "qb", "div"]


def wire_loads(nets):
    return "".join(f"Cwire_{net} {net} 0 {{cwire}}\n" for net in nets)


def analysis_lines(stop, step, vectors, settings="", until_feedback=None):
    """Transient and the written vectors. With until_feedback, the run ends at that rise of fb,
    or at its stop time if fb never gets there; quit ends ngspice beside the co-simulated logic,
    which without it ran on after autostop."""
    saved = " ".join(vectors)
    until = ""
    if until_feedback is not None:
        until = f".options autostop\n.meas tran held_feedback when v(fb)={{vdd/2}} rise={until_feedback}\n"
    return f""".save {saved}
{until}.tran 1p {stop:.6e} 0 {step:.3g}
.control
{settings}run
rusage all
set filetype=ascii
write wave.raw {saved}
quit
.endc
"""


def buffered_outputs(nets, suffix="_logic"):
    """Each logic output drives its pin through the transistor inverter of its output cell, the
    band bits through a wider one. The bridges invert, so each pin carries the logic's level."""
    return "".join(
        f"Xbuffer_{net} {net}{suffix} {net} VDD 0 {'loop_band_driver' if net.startswith('band') else 'loop_driver'}\n"
        for net in nets
    )


# The logic's status pins, which no block of the deck reads, carry the 1 fF of a receiving pin,
# as the input stand-ins do, since a bare output switches within one time step.
UNREAD_OUTPUTS = cosim.STATUS_NETS


def pin_loads(nets):
    return "".join(f"Cpin_{net} {net} 0 {{1f*cscale}}\n" for net in nets)


SETTLE_VECTORS = ["v(ref)", "v(fb)", "v(vctrl)", "@c.xfilter.c1[i]", "@c.xfilter.c2[i]"]
LOCKED_VECTORS = (
    ["v(ref)", "v(fb)", "v(i)", "v(div)", "v(vctrl)", "@c.xfilter.c1[i]", "@c.xfilter.c2[i]", "i(vsupply)"]
    + [f"v({bit})" for bit in MODULUS_BITS]
)


def preset_words(preset):
    return cosim.preset_words(N_INT, FRAC, preset.band, preset.icp_code, preset.gain, preset.coarse_step)


def settling_deck(corner, preset, folder, edges, pfd_release, stop, vctrl, step=SETTLE_STEPS[0], until_feedback=None):
    step, xtrtol = step
    logic = cosim.settle_lines(folder, preset_words(preset), preset.mmd_delay)
    phase_lines = oscillator.oscillator_lines(preset.table, vctrl="vctrl", clock="iclk")
    return DRIVERS + common_lines(corner, preset, edges, pfd_release, vctrl, SETTLE_OPTIONS) + phase_lines + logic + f"""
{buffered_outputs([net for net in cosim.SETTLE_OUTPUTS if net not in cosim.SETTLE_UNREAD])}
Xdtc div {' '.join(f'c{bit}' for bit in range(10))} fb last VDD 0 dtc
""" + analysis_lines(stop, step, SETTLE_VECTORS, f"set xtrtol={xtrtol}\n", until_feedback)


def transistor_deck(corner, preset, folder, edges, pfd_release, stop, vctrl, step=TRANSISTOR_ATTEMPTS[0],
                    until_feedback=None):
    step, xtrtol = step
    logic = cosim.logic_lines(folder, preset_words(preset))
    # the monitor off while the loop runs: en, selects, skew_en and trim low
    loads = f"Xmonitor i q ib qb {' '.join(['0'] * 11)} ibn_smp monitor_smp monitor_hit VDD 0 monitor_fe\n"
    loads += pin_loads(["monitor_smp", "monitor_hit"]) + wire_loads(["monitor_smp", "monitor_hit"])
    loads += "".join(f"Xdummy_{p} {p} VDD 0 clock_dummy\n" for p in ["q", "ib", "qb"])
    # three inverters invert, so the buffer of ib drives the PHY's I
    outputs = {"i": "phy_ib", "ib": "phy_i", "q": "phy_qb", "qb": "phy_q"}
    loads += "".join(f"Xbuffer_{p} {p} {o} VDD 0 buffer\nCphy_{p} {o} 0 {{50f*cscale}}\n" for p, o in outputs.items())
    return DRIVERS + common_lines(corner, preset, edges, pfd_release, vctrl, sampler_diode=False) + logic + f"""
{buffered_outputs(cosim.LOOP_OUTPUTS)}{pin_loads(UNREAD_OUTPUTS)}
* the logic's divider input
Xdiv_load div div_logic VDD 0 loop_pin
Xvco vctrl band0 band1 band2 band3 band4 en ck ckb VDD 0 vco
Xdiv2 ck ckb rst_n i q ib qb VDD 0 div2
Xmmd i m0 m1 m2 m3 rst_n div VDD 0 mmd
Xdtc div {' '.join(f'c{bit}' for bit in range(10))} fb last VDD 0 dtc
{loads}{wire_loads(BETWEEN_CLOCKS)}.ic v(xvco.p0)=0 v(xvco.n0)={{vdd}}
""" + analysis_lines(stop, step, LOCKED_VECTORS, f"set xtrtol={xtrtol}\n", until_feedback)


def vector(raw, name):
    """A saved vector by name; ngspice writes a device current as i(@...) beside a branch current."""
    for key in (name, f"i({name})"):
        if key in raw:
            return raw[key]
    raise SimulationError(f"{name} is not in the raw file")


def edges_of(raw, name, vdd, rising=True):
    return measure.edges(raw["time"], vector(raw, name), vdd / 2, rising=rising)


def analysis_seconds(log):
    """ngspice's own analysis time from a run log."""
    match = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    if not match:
        raise SimulationError("the log gives no analysis time")
    return float(match.group(1))


RUN_COUNTS = {"timepoints": "Accepted timepoints", "rejected": "Rejected timepoints", "iterations": "Transient iterations"}


def run_counts(log):
    """ngspice's own counts of a transient from its rusage listing, which unlike seconds do not
    move with the machine's load."""
    counts = {}
    for key, label in RUN_COUNTS.items():
        match = re.search(rf"^{label} = ([0-9]+)\s*$", log, re.M)
        if not match:
            raise SimulationError(f"the log gives no {label.lower()}")
        counts[key] = int(match.group(1))
    return counts


def pair_counts(folder, names):
    """The counts of a held run and the run it places, summed, from the attempt that went through."""
    total = dict.fromkeys(RUN_COUNTS, 0)
    for name in names:
        log = Path(folder) / name / "run.log"
        if not log.is_file():
            raise SimulationError(f"{name}: no run log to count")
        for key, value in run_counts(log.read_text()).items():
            total[key] += value
    return total


def attempt_text(step):
    """A largest step, or a largest step with its xtrtol, as words."""
    if isinstance(step, tuple):
        return f"a {step[0] * 1e12:.0f} ps largest step with trtol {step[1]}"
    return f"a {step * 1e12:.0f} ps largest step"


def stalled(error):
    return "timestep too small" in str(error).lower()


def simulate_raw(corner, name, make_body, steps=None):
    """Run a deck, retrying with the next attempt (a shorter largest step, or a tighter trtol)
    when ngspice gives up on a time step.

    Returns the waves and the analysis seconds of every attempt. An error carries the seconds
    spent before it as its seconds attribute."""
    steps = steps or TRANSISTOR_ATTEMPTS
    seconds = 0.0
    for step in steps:
        try:
            spice.simulate(corner, name, make_body(step))
            seconds += analysis_seconds((corner.folder / name / "run.log").read_text())
            break
        except SimulationError as error:
            log = corner.folder / name / "run.log"
            if log.exists():
                found = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log.read_text())
                seconds += float(found.group(1)) if found else 0.0
            if not stalled(error) or step == steps[-1]:
                error.seconds = seconds
                raise
            print(f"# {name}: time step stalled at {attempt_text(step)}, retried", file=sys.stderr)
    path = corner.folder / name / "wave.raw"
    if not path.exists():
        raise SimulationError(f"{name}: wave.raw was not written")
    raw = spice.read_raw(path)
    keep = np.concatenate(([True], np.diff(raw["time"]) > 0))
    return {key: value[keep] for key, value in raw.items()}, seconds


def shared_attempts(name, attempts, run):
    """Call run(attempt) for each attempt in turn until one goes through. run makes a held run
    and the run it places with the same step and trtol, so that a stall in either sends both to
    the next attempt. Returns what run returns with the seconds of every attempt added."""
    spent = 0.0
    for attempt in attempts:
        try:
            result, seconds = run(attempt)
        except SimulationError as error:
            spent += getattr(error, "seconds", 0.0)
            if not stalled(error) or attempt == attempts[-1]:
                error.seconds = spent
                raise
            print(f"# {name}: time step stalled at {attempt_text(attempt)}, held and {name} runs retried",
                  file=sys.stderr)
            continue
        return result, spent + seconds
    raise SimulationError(f"{name}: no attempt to run")


def held_run(corner, preset, deck, name, vctrl, first_feedback, steps=None):
    """A run with the phase detector held in reset: the feedback edge that the first comparison
    will meet, the delay from the reference source to the phase detector's ref pin, and the drift
    of feedback against the reference before that edge."""
    folder = corner.folder / name
    first = 1e-9
    edges = reference_edges(first, 3)
    stop = HELD_STOP[first_feedback]
    raw, seconds = simulate_raw(
        corner, name,
        lambda step: deck(corner, preset, folder, edges, stop + 1e-9, stop, vctrl, step=step,
                          until_feedback=first_feedback + 1),
        steps or (SETTLE_STEPS if deck is settling_deck else TRANSISTOR_ATTEMPTS),
    )
    fb = edges_of(raw, "v(fb)", corner.vdd)
    ref = edges_of(raw, "v(ref)", corner.vdd)
    if fb.size <= first_feedback or ref.size < 1:
        raise SimulationError(f"{name}: {fb.size} feedback and {ref.size} reference edges in {stop * 1e9:.1f} ns")
    feedback = fb[first_feedback]
    result = {"feedback": feedback, "reference_delay": ref[0] - first, "seconds": seconds}
    if "v(i)" in raw:
        clock = edges_of(raw, "v(i)", corner.vdd)
        result["drift"] = measure.drift_per_cycle(clock, DRIFT_FROM, feedback, RATIO, PERIOD)
    return result


def settling_waves(corner, preset, attempt, cycles=SETTLING_CYCLES):
    """The held run and the settling run, both at one attempt."""
    held = held_run(corner, preset, settling_deck, "settle_held", preset.vctrl, 1, (attempt,))
    step = STEP_PS * 1e-12
    first = held["feedback"] - preset.pump_offset - step - held["reference_delay"]
    edges = reference_edges(first, cycles)
    stop = edges[-1] + SETTLE_TAIL
    folder = corner.folder / "settle"
    try:
        raw, seconds = simulate_raw(
            corner, "settle",
            lambda s: settling_deck(corner, preset, folder, edges, first - 1e-9, stop, preset.vctrl, step=s),
            (attempt,),
        )
    except SimulationError as error:
        error.seconds = held["seconds"] + getattr(error, "seconds", 0.0)
        raise
    return (raw, first), held["seconds"] + seconds


def settling_run(corner, preset, cycles=SETTLING_CYCLES):
    """A plain phase step: the filter at its locked state, only the reference moved by STEP_PS."""
    (raw, first), seconds = shared_attempts(
        "settle", SETTLE_STEPS, lambda attempt: settling_waves(corner, preset, attempt, cycles)
    )
    ref = edges_of(raw, "v(ref)", corner.vdd)
    ref = ref[ref >= first][:cycles]
    if ref.size < cycles:
        raise SimulationError(f"settle: {ref.size} reference edges, {cycles} expected")
    errors = measure.phase_errors(ref, edges_of(raw, "v(fb)", corner.vdd))
    # fb's rise over the run
    span = raw["time"] <= ref[-1] + PERIOD / 2
    rises = measure.rise_times(raw["time"][span], vector(raw, "v(fb)")[span], corner.vdd, first - PERIOD / 2)
    result = {
        "start_error_ps": abs(errors[0]) * 1e12,
        "fb_rise_ps": float(np.mean(rises)) * 1e12,
        "phase_error_ps": measure.worst(errors[-10:]) * 1e12,
        "step_ps": (errors[0] - preset.pump_offset) * 1e12,
        "errors_ps": errors * 1e12,
        "reference": ref,
        "time": raw["time"],
        "vctrl": vector(raw, "v(vctrl)"),
        "cpu_s": seconds,
    }
    predicted = model_step(corner, preset, errors[0], errors.size)
    result["model_errors_ps"] = predicted * 1e12
    result["step_error_pct"] = measure.step_error_pct(errors, predicted, errors[0] - preset.pump_offset)
    return result


def loop_parameters(corner, preset):
    from model.parameters import LoopParameters

    return LoopParameters(
        f_ref=REFERENCE_HZ,
        ratio=RATIO,
        k_f=preset.k_f,
        icp=preset.icp,
        r=preset.filter_values[0],
        c1=preset.filter_values[1],
        c2=preset.filter_values[2],
        pump_offset=preset.pump_offset,
        dtc_lsb=preset.lsb,
        dtc_coarse_step=preset.coarse,
        mmd_delay=preset.mmd_delay,
        dtc_code0_delay=preset.code0_delay,
        vctrl=preset.vctrl,
    )


def model_step(corner, preset, lag, cycles):
    """The model's error at each reference edge from the same start."""
    from model import loop as model_loop

    errors = np.asarray(model_loop.step_response(loop_parameters(corner, preset), lag, cycles), dtype=float)
    if errors.shape != (cycles,):
        raise SimulationError(f"the model gave {errors.shape} errors for {cycles} cycles")
    return errors


def locked_start(corner, preset, steps=None):
    """Control voltage at which the transistor loop runs at the channel's frequency, and where its
    feedback edge will fall.

    A held run at the tuning table's vctrl gives the drift of the loaded oscillator, and a Newton
    step on the local k_f removes it. The step moves every I edge after the oscillator starts at
    time zero in proportion to its time, so the feedback edge moves by the same share."""
    held = held_run(corner, preset, transistor_deck, "locked_held", preset.vctrl, FIRST_FEEDBACK, steps)
    share = held["drift"] / PERIOD
    vctrl = preset.vctrl + share / preset.k_f
    feedback = held["feedback"] * (1 - share)
    return vctrl, feedback, held["reference_delay"], held["drift"], held["seconds"]


def locked_waves(corner, preset, attempt):
    """The held run and the locked run, both at one attempt, since the ring's period and so the
    drift that the held run removes move with the step and trtol."""
    vctrl, feedback, reference_delay, held_drift, held_seconds = locked_start(corner, preset, (attempt,))
    lag = LOCKED_OFFSET_PS * 1e-12
    first = feedback - lag - reference_delay
    jump = 2 * lag
    edges = reference_edges(first, LOCKED_CYCLES + 1, jump, JUMP_CYCLE)
    stop = edges[-1] + LOCKED_TAIL
    folder = corner.folder / "locked"
    try:
        raw, seconds = simulate_raw(
            corner, "locked",
            lambda step: transistor_deck(corner, preset, folder, edges, first - 1e-9, stop, vctrl, step=step),
            (attempt,),
        )
    except SimulationError as error:
        error.seconds = held_seconds + getattr(error, "seconds", 0.0)
        raise
    return (raw, first, vctrl, held_drift), held_seconds + seconds


def locked_run(corner, preset):
    (raw, first, vctrl, held_drift), seconds = shared_attempts(
        "locked", TRANSISTOR_ATTEMPTS, lambda attempt: locked_waves(corner, preset, attempt)
    )
    result = locked_figures(raw, corner.vdd, preset, first)
    result.update(vctrl=vctrl, held_drift_ps=held_drift * 1e12, cpu_s=seconds)
    return result


def locked_figures(raw, vdd, preset, first):
    """Count, divider, correction, drift and power figures of the locked run's waves."""
    ref = edges_of(raw, "v(ref)", vdd)
    ref = ref[ref >= first][: LOCKED_CYCLES + 1]
    if ref.size < LOCKED_CYCLES + 1:
        raise SimulationError(f"locked: {ref.size} reference edges, {LOCKED_CYCLES + 1} expected")
    fb = edges_of(raw, "v(fb)", vdd)
    errors = measure.phase_errors(ref, fb)
    matched = ref + errors
    clock = edges_of(raw, "v(i)", vdd)
    drift = measure.drift_per_cycle(clock, DRIFT_FROM, matched[0], RATIO, PERIOD)

    # divider periods that launched the feedback edges of the ten cycles
    div_rises = edges_of(raw, "v(div)", vdd)
    div_rises = div_rises[div_rises > clock[0]]
    div_falls = edges_of(raw, "v(div)", vdd, rising=False)
    div_falls = div_falls[div_falls > div_rises[0]]
    launching = np.array([np.nonzero(div_rises < t)[0][-1] for t in matched])
    cycles = mmd_check.div_cycles(clock, div_rises, div_falls)
    periods = launching[:-1]
    if np.any(np.diff(launching) != 1) or periods[-1] >= len(cycles):
        raise measure.MeasurementError("the feedback edges do not follow consecutive divider periods")
    bits = [vector(raw, f"v({b})") for b in MODULUS_BITS]
    moduli = measure.words(raw["time"], bits, div_rises[periods] - MODULUS_SETUP, vdd)
    clocks = [cycles[j]["clocks"] for j in periods]
    count = measure.count_against_moduli(clock, matched[0], matched[-1], moduli)

    current = vector(raw, "@c.xfilter.c1[i]") + vector(raw, "@c.xfilter.c2[i]")
    bounds = [ref[0] - 0.2e-9, ref[JUMP_CYCLE] - 0.2e-9, ref[LOCKED_CYCLES] - 0.2e-9]
    charges = [measure.pump_charge(raw["time"], current, a, b) for a, b in zip(bounds[:-1], bounds[1:])]
    windows = [(charges[0], errors[:JUMP_CYCLE]), (charges[1], errors[JUMP_CYCLE:LOCKED_CYCLES])]
    sign = measure.two_sided_correction(windows, preset.icp, preset.pump_offset, CORRECTION_TOLERANCE)
    if abs(drift) >= DRIFT_LIMIT_PS * 1e-12:
        print(f"# locked run did not start in lock: drift {drift * 1e12:.3f} ps a cycle", file=sys.stderr)
        sign = min(sign, 0)
    expected = [preset.icp * float(np.sum(e - preset.pump_offset)) for _, e in windows]
    power = -measure.average_power(raw["time"], vector(raw, "i(vsupply)"), vdd, ref[0], ref[-1])
    return {
        "count_error": abs(count),
        "divider_miscounts": measure.divider_miscounts(clocks, moduli),
        "correction_sign": sign,
        "power_mw": power * 1e3,
        "drift_ps": drift * 1e12,
        "moduli_sum": int(np.sum(moduli)),
        "charges_fc": [q * 1e15 for q in charges],
        "expected_fc": [q * 1e15 for q in expected],
        "errors_ps": errors * 1e12,
    }


SETTLE_RECORD = "settle_record.json"


def write_settle_record(folder, settle, corner_name):
    """The settling run's edges, errors and control voltage, for the lock transient plot."""
    keep = slice(None, None, max(1, len(settle["time"]) // 4000))
    record = {
        "corner": corner_name,
        "step_error_pct": float(settle["step_error_pct"]),
        "reference": [float(t) for t in settle["reference"]],
        "errors_ps": [float(e) for e in settle["errors_ps"]],
        "model_errors_ps": [float(e) for e in settle["model_errors_ps"]],
        "time": [float(t) for t in settle["time"][keep]],
        "vctrl": [float(v) for v in settle["vctrl"][keep]],
    }
    path = Path(folder) / SETTLE_RECORD
    path.write_text(json.dumps(record))
    return path


def figures(corner):
    preset = presets(corner)
    settle, locked = spice.run_many([(settling_run, (corner, preset)), (locked_run, (corner, preset))])
    write_settle_record(corner.folder, settle, corner.name)
    print("# settling run, behavioural oscillator and dividers, PFD CP filter DTC on transistors,"
          " pll_logic in d_cosim from its preset start with LMS acting, a plain reference step from"
          " the locked filter: start_error_ps phase_error_ps; step_error_pct against the model from"
          " the same start")
    print("# locked run, every analog block on transistors, pll_logic in d_cosim with LMS acting,"
          " ten reference cycles from lock with a reference jump after five: count_error"
          " divider_miscounts correction_sign power_mw")
    out = {
        "start_error_ps": settle["start_error_ps"],
        "phase_error_ps": settle["phase_error_ps"],
    }
    out["step_error_pct"] = settle["step_error_pct"]
    out.update({
        "count_error": locked["count_error"],
        "divider_miscounts": locked["divider_miscounts"],
        "correction_sign": locked["correction_sign"],
        "power_mw": locked["power_mw"],
        "locked_drift_ps": locked["drift_ps"],
        "locked_held_drift_ps": locked["held_drift_ps"],
        "locked_vctrl_v": locked["vctrl"],
        "locked_moduli_sum": locked["moduli_sum"],
        "locked_lag_charge_fc": locked["charges_fc"][0],
        "locked_lag_expected_fc": locked["expected_fc"][0],
        "locked_lead_charge_fc": locked["charges_fc"][1],
        "locked_lead_expected_fc": locked["expected_fc"][1],
        "locked_start_lag_ps": locked["errors_ps"][0],
        "locked_jump_lead_ps": locked["errors_ps"][JUMP_CYCLE],
        "settle_step_ps": settle["step_ps"],
        "preset_band": preset.band,
        "preset_vctrl_v": preset.vctrl,
        "preset_kf_per_v": preset.k_f,
        "preset_icp_code": preset.icp_code,
        "preset_icp_ua": preset.icp * 1e6,
        "preset_icp_target_ua": preset.icp_target * 1e6,
        "preset_pump_offset_ps": preset.pump_offset * 1e12,
        "preset_fb_rise_ps": preset.fb_rise * 1e12,
        "settle_fb_rise_ps": settle["fb_rise_ps"],
        "preset_dtc_gain_lsb": preset.gain,
        "preset_coarse_step_lsb": preset.coarse_step,
        "preset_dtc_lsb_ps": preset.lsb * 1e12,
        "preset_mmd_delay_ps": preset.mmd_delay * 1e12,
        "preset_filter_r_kohm": preset.filter_values[0] / 1e3,
        "preset_filter_c1_pf": preset.filter_values[1] * 1e12,
        "preset_filter_c2_pf": preset.filter_values[2] * 1e12,
        "settle_analysis_s": settle["cpu_s"],
        "locked_analysis_s": locked["cpu_s"],
    })
    for run, names in (("settle", ("settle_held", "settle")), ("locked", ("locked_held", "locked"))):
        out.update({f"{run}_{key}": value for key, value in pair_counts(corner.folder, names).items()})
    return out
