import sys

import numpy as np

from benches import measure, pump, spice

CODES = range(32)
TRIM_BITS = 5
PRESET = 16
# each code's threshold is searched between these feedback lags (s)
BRACKET = (-32e-12, 32e-12)
# ten halvings leave a bracket of 0.0625 ps
ROUNDS = 10
# A slot sets the code, clears early with a lone feedback pulse, and then makes the measured
# comparison. A comparison whose reference pulse ended 90 ps before the measured edge read a
# delay 9 ps short at code 31, since the delay's loaded node had not recovered; 340 ps is enough.
SLOT = 1e-9
CLEAR_FB = 40e-12
CLEAR_HIGH = 100e-12
MEASURE_REF = 500e-12
HIGH = 150e-12
EDGE = 20e-12
# early is read after each comparison, 250 ps or more after its feedback edge and before the
# next feedback edge reaches the flop
CLEAR_READ = 350e-12
MEASURE_READ = SLOT
# A 2 ps largest step under ngspice's own tolerances reads thresholds within about 0.35 ps of a
# 1 ps step under the start-up file's (codes 1 to 3 at tt), in half the time.
STEP = 2e-12
OPTIONS = f"klu method=trap trtol=7 chgtol=1e-14 {pump.OPERATING_POINT}"
MISMATCH_SIGMA = 10e-3
# fb to early is read at this lag and lead, as the datasheet gives it
SETTLE_LAG = 30e-12
SEEDS = range(1, 9)


def code_levels(code):
    """Levels of trim4 .. trim0 for a code, most significant first."""
    if int(code) != code or code not in CODES:
        raise ValueError(f"trim code {code} outside 0 to 31")
    return [(code >> bit) & 1 for bit in range(TRIM_BITS - 1, -1, -1)]


def pulses(edges, vdd, widths):
    points = [(0.0, 0.0)]
    for t, width in zip(edges, widths):
        points += [(t, 0.0), (t + EDGE, vdd), (t + width, vdd), (t + width + EDGE, 0.0)]
    return " ".join(f"{t:.9e} {v:.6g}" for t, v in points)


def bit_source(levels, vdd):
    """PWL of one trim bit that takes levels[i] from the start of slot i."""
    points = [(0.0, levels[0] * vdd)]
    for index in range(1, len(levels)):
        t = index * SLOT
        points += [(t, levels[index - 1] * vdd), (t + EDGE, levels[index] * vdd)]
    return " ".join(f"{t:.9e} {v:.6g}" for t, v in points)


def comparison_deck(corner, codes, lags, sigvt=0.0, clear=True):
    """One slot a code: the trim bits, a lone fb pulse that clears early unless clear is off, and
    a comparison at the lag given."""
    if len(codes) != len(lags) or not codes:
        raise ValueError("need one lag a code")
    starts = SLOT * np.arange(len(codes))
    ref = starts + MEASURE_REF
    if clear:
        fb = np.stack([starts + CLEAR_FB, starts + MEASURE_REF + np.asarray(lags)], axis=1).ravel()
        fb_widths = [CLEAR_HIGH, HIGH] * len(codes)
    else:
        fb = starts + MEASURE_REF + np.asarray(lags)
        fb_widths = [HIGH] * len(codes)
    levels = np.array([code_levels(c) for c in codes])
    mismatch = f" sigvt={sigvt:.6g}" if sigvt else ""
    trims = " ".join(f"trim{bit}" for bit in range(TRIM_BITS - 1, -1, -1))
    lines = [
        "Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        f"Vref_source ref_source 0 PWL({pulses(ref, corner.vdd, [HIGH] * len(codes))})",
        f"Vfb_source fb_source 0 PWL({pulses(fb, corner.vdd, fb_widths)})",
        "Vrst rst_n 0 {vdd}",
        "Xref_driver ref_source ref VDD VSS pump_driver",
        "Xfb_driver fb_source fb VDD VSS pump_driver",
    ]
    for index, bit in enumerate(range(TRIM_BITS - 1, -1, -1)):
        lines.append(f"Vtrim{bit} trim{bit} 0 PWL({bit_source(levels[:, index], corner.vdd)})")
    lines += [
        f"Xpfd ref fb rst_n up dn early in_window {trims} VDD VSS pfd{mismatch}",
        "Xup_load up VDD VSS pump_load",
        "Xdn_load dn VDD VSS pump_load",
        "Xearly_load early VDD VSS pump_load",
        "Xwindow_load in_window VDD VSS pump_load",
        f".options {OPTIONS}",
        # an odd stop time keeps ngspice from a step a few zeptoseconds short of it
        f".tran {STEP:.3g} {len(codes) * SLOT + 13.7e-12:.6e} 0 {STEP:.3g}",
        ".control",
        "run",
        "set filetype=ascii",
        "write wave.raw v(ref) v(fb) v(early)",
        ".endc",
    ]
    return pump.DRIVER + "\n".join(lines)


def comparison_run(corner, codes, lags, name, sigvt=0.0):
    """Measured lag (s) at the PFD's ports and early (0 or 1) of each slot's comparison."""
    spice.simulate(corner, name, comparison_deck(corner, codes, lags, sigvt))
    wave = spice.read_raw(corner.folder / name / "wave.raw")
    return slot_results(wave, len(codes), corner.vdd)


def slot_results(wave, slots, vdd):
    t = wave["time"]
    half = vdd / 2
    ref = measure.edges(t, wave["v(ref)"], half)
    fb = measure.edges(t, wave["v(fb)"], half)
    if ref.size != slots or fb.size != 2 * slots:
        raise measure.MeasurementError(f"{ref.size} ref and {fb.size} fb edges for {slots} slots")
    starts = SLOT * np.arange(slots)
    cleared = pump.levels_at(t, wave["v(early)"], starts + CLEAR_READ, vdd)
    if np.any(cleared != 0):
        raise measure.MeasurementError("early did not clear before a comparison")
    early = pump.levels_at(t, wave["v(early)"], starts + MEASURE_READ, vdd)
    return fb[1::2] - ref, early


def narrowed(bracket, lag, early):
    """The bracket (no flip, flip) after a comparison at lag read early."""
    low, high = bracket
    if not low < lag < high:
        raise measure.MeasurementError(f"lag {lag} outside the bracket ({low}, {high})")
    if early not in (0, 1):
        raise measure.MeasurementError(f"early reads {early}, not 0 or 1")
    return (lag, high) if early == 0 else (low, lag)


def threshold(lags, flags):
    """Lag at which early flips: midway between the largest lag read 0 and the smallest read 1.

    A lag read 0 above one read 1 fails, and so does a search that saw only one level."""
    lags = np.asarray(lags, dtype=float)
    flags = np.asarray(flags)
    if lags.ndim != 1 or lags.shape != flags.shape or not np.all(np.isfinite(lags)):
        raise measure.MeasurementError("lags and flags must be equal finite lists")
    if not np.all((flags == 0) | (flags == 1)):
        raise measure.MeasurementError("a flag is not 0 or 1")
    if not np.any(flags == 0) or not np.any(flags == 1):
        raise measure.MeasurementError("early did not take both levels over the search")
    below = lags[flags == 0].max()
    above = lags[flags == 1].min()
    if below >= above:
        raise measure.MeasurementError(f"early read 0 at {below} s but 1 at {above} s")
    return float((below + above) / 2)


def search(corner, codes, name, sigvt=0.0):
    """Threshold (s) of each code by bisection, every code's comparison of a round in one deck.

    A first deck checks both ends of the bracket for every code; ROUNDS decks then halve it."""
    codes = list(codes)
    low, high = BRACKET
    seen = {code: ([], []) for code in codes}

    def record(lags, early, order):
        for code, lag, flag in zip(order, lags, early):
            seen[code][0].append(lag)
            seen[code][1].append(int(flag))

    order = codes + codes
    lags, early = comparison_run(corner, order, [low] * len(codes) + [high] * len(codes), f"{name}_ends", sigvt)
    record(lags, early, order)
    if np.any(early[:len(codes)] != 0) or np.any(early[len(codes):] != 1):
        raise measure.MeasurementError(f"{name}: a threshold lies outside {low * 1e12:.0f} to {high * 1e12:.0f} ps")
    brackets = {code: BRACKET for code in codes}
    for index in range(ROUNDS):
        probes = [sum(brackets[code]) / 2 for code in codes]
        lags, early = comparison_run(corner, codes, probes, f"{name}_{index}", sigvt)
        record(lags, early, codes)
        for code, probe, flag in zip(codes, probes, early):
            brackets[code] = narrowed(brackets[code], probe, int(flag))
    return {code: threshold(*seen[code]) for code in codes}


def thresholds(corner, name="early_trim"):
    """Threshold (s) of every code, half the codes in each of two decks a round."""
    halves = [list(CODES)[0::2], list(CODES)[1::2]]
    parts = spice.run_many([(search, (corner, half, f"{name}_{index}")) for index, half in enumerate(halves)])
    merged = {code: value for part in parts for code, value in part.items()}
    return [merged[code] for code in CODES]


def seeded_threshold(corner, seed, code=PRESET, sigvt=MISMATCH_SIGMA):
    name = f"early_seed_{seed}"
    return search(pump.seeded(corner, seed, name), [code], name, sigvt)[code]


def seeded_thresholds(corner, seeds=SEEDS, code=PRESET):
    """Threshold (s) at one code with threshold mismatch from each seed, in the order given."""
    seeds = list(seeds)
    if not seeds:
        raise ValueError("no seeds")
    return spice.run_many([(seeded_threshold, (corner, seed, code)) for seed in seeds])


def settle_delay(fb_rise, flag_edges, before=np.inf):
    """Delay from an fb edge to the flag's first edge after it and before the next fb edge (s)."""
    edges = np.asarray(flag_edges, dtype=float)
    if not (np.isfinite(fb_rise) and np.all(np.isfinite(edges))):
        raise measure.MeasurementError("an edge time is not finite")
    after = edges[(edges > fb_rise) & (edges < before)]
    if after.size == 0:
        raise measure.MeasurementError(f"the flag did not switch after the fb edge at {fb_rise:.4g} s")
    return float(after[0] - fb_rise)


def fb_to_early(corner, code=PRESET, lag=SETTLE_LAG):
    """Worst delay from fb to early at the PFD's ports (s), over a lag of fb, which raises early,
    and a lead, which drops it. A first lead sets early low whatever the operating point left."""
    name = "fb_to_early"
    lags = [-lag, lag, -lag]
    spice.simulate(corner, name, comparison_deck(corner, [code] * len(lags), lags, clear=False))
    wave = spice.read_raw(corner.folder / name / "wave.raw")
    t = wave["time"]
    half = corner.vdd / 2
    fb = measure.edges(t, wave["v(fb)"], half)
    if fb.size != len(lags):
        raise measure.MeasurementError(f"{fb.size} fb edges for {len(lags)} comparisons")
    rises = measure.edges(t, wave["v(early)"], half)
    falls = measure.edges(t, wave["v(early)"], half, rising=False)
    return max(settle_delay(fb[1], rises, fb[2]), settle_delay(fb[2], falls))


def trim_figures(values, preset=PRESET):
    """Step, range and monotonicity of the thresholds of codes 0, 1, 2 ... (s in, ps out)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError("need two or more finite thresholds")
    if not 0 <= preset < values.size:
        raise measure.MeasurementError(f"preset {preset} outside the codes")
    steps = np.diff(values) * 1e12
    return {
        "step_ps": float((values[-1] - values[0]) / (values.size - 1) * 1e12),
        "step_min_ps": float(steps.min()),
        "step_max_ps": float(steps.max()),
        "threshold_low_ps": float(values[0] * 1e12),
        "threshold_high_ps": float(values[-1] * 1e12),
        "threshold_preset_ps": float(values[preset] * 1e12),
        "monotonic": float(np.all(steps > 0)),
    }


def figures(corner):
    return trim_figures(thresholds(corner))


def mismatch_figures(values):
    """Lowest and highest threshold (ps) over the seeds."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError("need two or more finite thresholds")
    return {"preset_low_ps": float(values.min() * 1e12), "preset_high_ps": float(values.max() * 1e12)}


if __name__ == "__main__":
    corner = spice.corner()
    values = thresholds(corner)
    print("threshold ps by code " + " ".join(f"{code}:{v * 1e12:+.3f}" for code, v in zip(CODES, values)))
    for key, value in trim_figures(values).items():
        print(f"{key} = {value:.6g}")
    if "--seeds" in sys.argv[1:]:
        seeded = seeded_thresholds(corner)
        print(f"preset threshold ps by seed (sigvt {MISMATCH_SIGMA * 1e3:.0f} mV) "
              + " ".join(f"{s}:{v * 1e12:+.3f}" for s, v in zip(SEEDS, seeded)))
        for key, value in mismatch_figures(seeded).items():
            print(f"{key} = {value:.6g}")
