import sys
from collections import OrderedDict

import numpy as np

from benches import measure, spice
from benches.measure import MeasurementError

DECK = "monitor_fe"
CODES = 8
EN_RISE = 0.3e-9
TRIM_START = 16e-9
TRIM_DWELL = 13e-9
# A period that starts within this of a code change starts with the trim pins' charge on ring0:
# at tt the first one after code 2 came in ran 5% short.
CODE_SETTLE = 0.3e-9
# the first ring cycles after en, before code 0 is read
CODE0_FROM = EN_RISE + 3e-9

# Resolution cases, one a sampling edge from the 2nd after en: each data edge reaches its flop's
# input, the mux output, this long after the flop's sampling edge (negative: before it), and the
# flop must read the level given. i starts low and q high, and each case moves its phase once.
FIRST_SAMPLE = 1
OFFSET = 5e-12
FLOP_CASES = {
    "a": {"phase": "i", "offsets": (-OFFSET, +OFFSET, +OFFSET, -OFFSET), "reads": (1, 1, 0, 0)},
    "b": {"phase": "q", "offsets": (+OFFSET, +OFFSET, -OFFSET, -OFFSET), "reads": (1, 0, 0, 1)},
}
# each phase's edges alternate from its starting level
STARTS_HIGH = {"i": False, "q": True}
# each flop's data input, the mux output, which falls as its phase rises
DATA_INPUTS = {"a": "m1_out", "b": "m2_out"}
# Largest steps, tried in turn when ngspice gives up on a time step. The sweep at 7 ps costs about
# two thirds of a run at 5 ps (at 10 ps it stalled at tt and ff); the placed runs take 5 ps.
FIRST_STEPS = (7e-12, 5e-12)
PLACED_STEPS = (5e-12, 3e-12)
# The reset's end is set by ring0_gate decaying through its 1 MOhm resistor, so Newton's default
# 0.1% tolerance on that node (0.35 mV, about 0.6 ps of its crossing) moved the placed runs'
# later sampling edges by up to 2 ps between runs; at 2e-4 they agree within 0.3 ps (1e-4 left the
# operating point unsolved at ff).
PLACED_RELTOL = "2e-4"
# a flop's decision is read this long after its sampling edge
READ_AFTER = 0.6e-9
# the placed run ends this long after the last case's sampling edge
PLACED_TAIL = 0.8e-9
# The second placed run repeats the first one's ring, so its sampling edges must land where they
# did, and each data edge must reach its flop within a small part of the 5 ps offset.
SHIFT_LIMIT = 0.5e-12
PLACEMENT_LIMIT = 0.5e-12
# the skew path is switched on with code 4
SKEW_FROM_CODE = 4

VECTORS = ["v(xmonitor.clock_a)", "v(xmonitor.clock_b)", "v(xmonitor.m1_out)", "v(xmonitor.m2_out)",
           "v(xmonitor.a_q)", "v(xmonitor.b_q)", "v(hit)", "v(smp)"]


def code_windows(start=TRIM_START, dwell=TRIM_DWELL, codes=CODES):
    """The span of every trim code: code 0 from the ring's first cycles to the sweep, then one
    dwell for each further code."""
    windows = [(CODE0_FROM, start)]
    windows += [(start + (code - 1) * dwell, start + code * dwell) for code in range(1, codes)]
    return windows


def window_frequency(edges, start, stop, settle=None):
    """Frequency of the rising edges in (start + settle, stop]. A code change moves charge from
    the trim pins onto the timing node, so a period that starts within settle of it is left out;
    one whole period is needed."""
    settle = CODE_SETTLE if settle is None else settle
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges > start + settle) & (edges <= stop)]
    if inside.size < 2:
        raise MeasurementError(
            f"{inside.size} sampler edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return (inside.size - 1) / (inside[-1] - inside[0])


def code_frequencies(edges, windows):
    return [window_frequency(edges, start, stop) for start, stop in windows]


def frequency_range(frequencies):
    """Slowest and fastest of the trim codes."""
    values = np.asarray(frequencies, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError("sampler frequencies must be positive numbers")
    return float(values.min()), float(values.max())


def sampling_edges(edges, after, first=FIRST_SAMPLE, count=4):
    """The sampling edges that the cases use, counted from the first after en."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges > after]
    if edges.size < first + count:
        raise MeasurementError(f"only {edges.size} sampling edges after en")
    return edges[first:first + count]


def source_delay(source_times, arrivals):
    """Mean delay from each source edge to the first arrival after it."""
    arrivals = np.asarray(arrivals, dtype=float)
    delays = []
    for t in source_times:
        later = arrivals[arrivals > t]
        if later.size == 0:
            raise MeasurementError(f"no arrival after the source edge at {t * 1e9:.4f} ns")
        delays.append(later[0] - t)
    return float(np.mean(delays))


def edge_directions(starts_high, count=4):
    """True for a rising phase edge, in turn from the starting level."""
    return [(k % 2 == 0) != starts_high for k in range(count)]


def placed_sources(samples, offsets, rising, delay_rise, delay_fall):
    """Source edge times that bring each data edge to the flop's input offset from its sample.
    delay_rise is the delay of a rising phase edge, delay_fall of a falling one."""
    if not len(samples) == len(offsets) == len(rising):
        raise MeasurementError("one offset and direction is needed for each sampling edge")
    return [t + offset - (delay_rise if up else delay_fall) for t, offset, up in zip(samples, offsets, rising)]


def arrival_offsets(samples, arrivals_rise, arrivals_fall, rising):
    """Each case's data arrival at its flop less its sampling edge, from the arrival of the case's
    direction nearest the sample."""
    out = []
    for t, up in zip(samples, rising):
        arrivals = np.asarray(arrivals_rise if up else arrivals_fall, dtype=float)
        if arrivals.size == 0:
            raise MeasurementError("no data arrival at the flop")
        out.append(float(arrivals[np.argmin(np.abs(arrivals - t))] - t))
    return out


def decisions(time, wave, times, vdd):
    """The latch's level at each time, as 0 or 1; a level between the rails fails."""
    levels = measure.logic_levels(time, [wave], times, vdd)
    return [int(value) for value in levels[0]]


def count_errors(read, expected):
    if len(read) != len(expected):
        raise MeasurementError("decisions and expectations differ in number")
    return int(sum(int(r != e) for r, e in zip(read, expected)))


def skew_figures(edges_a, edges_b, switch_time):
    """B's sampling edge less A's, as the mean over the edges before skew_en rises (the matched
    path) and the rise of that difference after it (the skew delay)."""
    edges_a = np.asarray(edges_a, dtype=float)
    edges_b = np.asarray(edges_b, dtype=float)
    if edges_a.size != edges_b.size or edges_a.size < 4:
        raise MeasurementError("the two flops' sampling edges do not pair up")
    differences = edges_b - edges_a
    if np.any(np.abs(differences) > 100e-12):
        raise MeasurementError("a sampling edge of B is over 100 ps from A's")
    before = differences[edges_a < switch_time - 1e-9]
    after = differences[edges_a > switch_time + 1e-9]
    if before.size < 2 or after.size < 2:
        raise MeasurementError("too few sampling edges on either side of the skew switch")
    return float(before.mean()), float(after.mean() - before.mean())


def stalled(error):
    return "timestep too small" in str(error).lower()


def run_attempts(corner, name, params, steps):
    """Run the deck at each largest step in turn until one goes through."""
    for step in steps:
        try:
            return spice.run_deck(corner, name, DECK, params={**params, "largest_step": f"{step:.3e}"})
        except spice.SimulationError as error:
            if not stalled(error) or step == steps[-1]:
                raise
            print(f"# {name}: time step stalled at a {step * 1e12:.0f} ps largest step, retried",
                  file=sys.stderr)


def read_run(corner, name):
    path = corner.folder / name / "monitor_fe.raw"
    if not path.is_file():
        raise spice.SimulationError(f"{name}: monitor_fe.raw was not written")
    raw = spice.read_raw(path)
    missing = [v for v in ["time"] + VECTORS if v not in raw]
    if missing:
        raise spice.SimulationError(f"{name}: no vector {', '.join(missing)}")
    keep = np.concatenate(([True], np.diff(raw["time"]) > 0))
    return {key: value[keep] for key, value in raw.items()}


def crossings(raw, node, vdd, rising=True):
    return measure.edges(raw["time"], raw[node], vdd / 2, rising=rising)


def data_crossings(raw, flop, vdd, phase_rising=True):
    """Times at which a flop's data input crosses mid-supply as its phase rises, or falls."""
    return crossings(raw, f"v(xmonitor.{DATA_INPUTS[flop]})", vdd, rising=not phase_rising)


def default_sources():
    """The deck's own source edges, read from its .param lines."""
    text = (spice.DECKS / f"{DECK}.sp").read_text()
    found = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for word in line.split()[1:]:
            key, _, value = word.partition("=")
            if key.startswith(("i_edge", "q_edge")):
                found[key] = parse_time(value)
    sources = {}
    for phase in ("i", "q"):
        keys = [f"{phase}_edge{k}" for k in range(1, 5)]
        if any(key not in found for key in keys):
            raise MeasurementError(f"the deck does not set {phase}_edge1 to {phase}_edge4")
        sources[phase] = [found[key] for key in keys]
    return sources


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def parse_time(text):
    text = text.strip().lower()
    if text and text[-1] in SCALES:
        return float(text[:-1]) * SCALES[text[-1]]
    return float(text)


def first_placement(first, sources, vdd):
    """Sampling edges of the first run and source edges placed from its mean source delays. The
    first run's larger step and looser tolerance put its edges a few picoseconds from those of the
    placed runs, so this placement holds only roughly."""
    samples = {}
    placed = {}
    for flop, case in FLOP_CASES.items():
        phase = case["phase"]
        rising = edge_directions(STARTS_HIGH[phase])
        rises = [t for t, up in zip(sources[phase], rising) if up]
        falls = [t for t, up in zip(sources[phase], rising) if not up]
        delay_rise = source_delay(rises, data_crossings(first, flop, vdd, True))
        delay_fall = source_delay(falls, data_crossings(first, flop, vdd, False))
        samples[flop] = sampling_edges(crossings(first, f"v(xmonitor.clock_{flop})", vdd), EN_RISE)
        placed[phase] = placed_sources(samples[flop], case["offsets"], rising, delay_rise, delay_fall)
    return samples, placed


def placed_run(corner, name, samples, placed):
    """Run the deck up to the last case with the data edges placed, and read each case: its
    sampling edges' shift from those given, its arrival offsets and its decisions."""
    vdd = corner.vdd
    stop = max(edges[-1] for edges in samples.values()) + PLACED_TAIL
    params = {f"{phase}_edge{k + 1}": f"{t:.6e}" for phase, times in placed.items() for k, t in enumerate(times)}
    params.update(sweep_parameters(), stop=f"{stop:.6e}", reltol=PLACED_RELTOL)
    run_attempts(corner, name, params, PLACED_STEPS)
    run = read_run(corner, name)
    result = {}
    for flop, case in FLOP_CASES.items():
        rising = edge_directions(STARTS_HIGH[case["phase"]])
        again = sampling_edges(crossings(run, f"v(xmonitor.clock_{flop})", vdd), EN_RISE)
        result[flop] = {
            "samples": again,
            "shift": np.abs(again - samples[flop]),
            "offsets": np.array(arrival_offsets(
                again, data_crossings(run, flop, vdd, True), data_crossings(run, flop, vdd, False), rising)),
            "reads": decisions(run["time"], run[f"v(xmonitor.{flop}_q)"], again + READ_AFTER, vdd),
            "read_times": again + READ_AFTER,
        }
    latest = np.maximum(result["a"]["read_times"], result["b"]["read_times"])
    result["hit"] = decisions(run["time"], run["v(hit)"], latest, vdd)
    return result


def resolve(corner, first, sources):
    """Place every case's data edge from the first run, correct each by the offset it reached in
    a placed run, and judge a second placed run. Moving a data edge by a few picoseconds moves the
    ring's later cycles by up to a few tenths of a picosecond, so the second placed run is judged
    against the first placed run, whose data edges lie within a few picoseconds of its own."""
    samples, placed = first_placement(first, sources, corner.vdd)
    trial = placed_run(corner, "monitor_fe_placed", samples, placed)
    for flop, case in FLOP_CASES.items():
        phase = case["phase"]
        miss = trial[flop]["offsets"] - np.array(case["offsets"])
        placed[phase] = [t - m for t, m in zip(placed[phase], miss)]
    final = placed_run(corner, "monitor_fe_corrected", {flop: trial[flop]["samples"] for flop in FLOP_CASES}, placed)

    errors = 0
    hits = np.ones(4, dtype=int)
    for flop, case in FLOP_CASES.items():
        errors += count_errors(final[flop]["reads"], case["reads"])
        hits &= np.array(case["reads"])
    errors += count_errors(final["hit"], list(hits))
    shift = max(float(np.max(final[flop]["shift"])) for flop in FLOP_CASES)
    placement = max(float(np.max(np.abs(final[flop]["offsets"] - np.array(case["offsets"]))))
                    for flop, case in FLOP_CASES.items())
    if shift > SHIFT_LIMIT:
        raise MeasurementError(f"a placed run's sampling edges moved by {shift * 1e12:.3f} ps")
    if placement > PLACEMENT_LIMIT:
        raise MeasurementError(f"a data edge reached its flop {placement * 1e12:.3f} ps off its place")
    return errors, shift, placement


def sweep_parameters():
    """The deck's timing, stated so that the script and the deck agree."""
    return {"en_rise": f"{EN_RISE:.6e}", "trim_start": f"{TRIM_START:.6e}", "trim_dwell": f"{TRIM_DWELL:.6e}"}


def figures(corner):
    run_attempts(corner, "monitor_fe_first", sweep_parameters(), FIRST_STEPS)
    first = read_run(corner, "monitor_fe_first")
    vdd = corner.vdd

    out = OrderedDict()
    frequencies = code_frequencies(crossings(first, "v(smp)", vdd), code_windows())
    for code, frequency in enumerate(frequencies):
        out[f"sampler_mhz_code{code}"] = frequency / 1e6
    low, high = frequency_range(frequencies)
    out["sampler_min_mhz"] = low / 1e6
    out["sampler_max_mhz"] = high / 1e6

    errors, shift, placement = resolve(corner, first, default_sources())
    out["resolve_errors"] = errors
    out["sampling_shift_ps"] = shift * 1e12
    out["placement_error_ps"] = placement * 1e12

    path_skew, skew_delay = skew_figures(
        crossings(first, "v(xmonitor.clock_a)", vdd), crossings(first, "v(xmonitor.clock_b)", vdd),
        TRIM_START + (SKEW_FROM_CODE - 1) * TRIM_DWELL,
    )
    out["path_skew_ps"] = path_skew * 1e12
    out["skew_delay_ps"] = skew_delay * 1e12
    return out
