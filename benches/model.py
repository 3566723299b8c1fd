import importlib
import json
import sys
from pathlib import Path

import numpy as np

from benches import blocks, early_trim, measure, spice, vco
from benches.spice import SimulationError
from model import loop, spurs, trim
from model.parameters import LoopParameters
from model.plant import BANDS, PlantParameters, TuningCurve

REFERENCE_HZ = 250e6
CHANNELS = (6.4, 8.0, 9.6)
JITTER_CHANNEL = 9.6
# cold starts as (ratio, measured channel whose pump currents it takes); on
# 6 + 65535/65536 every second dithered edge takes one of the DTC's largest codes
LOCK_CHANNELS = ((6.4, 6.4), (6 + 65535 / 65536, 6.4), (8.0, 8.0), (8.0 + 2**-16, 8.0), (9.6, 9.6))
# a cold start whose first band misses the window, midway between 8.0's band and the other band of
# its pair, with 8.0's pump currents
FALLBACK_NEAR = 8.0
# channels whose bands are run at the taps besides CHANNELS
CURVE_CHANNELS = (6 + 65535 / 65536,)
SHAPE_DEGREE = 6
# a count read by the logic lies within one of the plant's own count, less the force's settling
COUNT_TOLERANCE = 1.05
# the k_f read's limit, a third of the pump trim's 1.155x step
KF_READ_LIMIT_PCT = 5
# channels over which the trim's shape and tilt are fitted and its read is checked
SWEEP_CHANNELS = tuple(np.round(np.arange(640, 961) / 100, 2))
REFERENCE_CYCLE = 1 / 250e6
OFFSET_SEEDS = (1, 2, 3)
LOCK_SEED = 1
WINDOW_PS = 50
# the early trim's design step; the PFD's step is 0.95 to 1.01 ps at tt, ss and ff
EARLY_TRIM_STEP = 1e-12
# channels n + F / 65536: near 9 from both sides, 9.1 and the jitter channel 9.6
SPUR_CHANNELS = ((9, 1), (9, 1023), (9, 6554), (9, 39322), (8, 64513), (8, 65535))
JITTER_SPUR_CHANNEL = (9, 39322)
INL_TAPS = (4, 8, 12)
JITTER_NOTE = (
    "jitter_ps is an estimate from .noise and ISF sensitivities with BSIM-CMG default noise"
    " parameters, at 2.4 GHz on channel 9.6, integrated 10 kHz to 100 MHz"
)


class MissingPart(Exception):
    pass


def part(module, name):
    """A function that another bench provides, or MissingPart naming it."""
    try:
        found = getattr(importlib.import_module(module), name, None)
    except ModuleNotFoundError as error:
        if error.name != module:
            raise
        found = None
    if found is None:
        raise MissingPart(f"{module}.{name} is not built")
    return found


def loop_parameters(ratio_channel, filter_values, dtc_values, mmd_delay, pump_offset=0.0):
    r, c1, c2 = filter_values
    lsb, coarse, code0 = dtc_values
    return LoopParameters(
        f_ref=REFERENCE_HZ, ratio=ratio_channel["ratio"], k_f=ratio_channel["k_f"], icp=ratio_channel["icp"],
        r=r, c1=c1, c2=c2, pump_offset=pump_offset, dtc_lsb=lsb, dtc_coarse_step=coarse,
        mmd_delay=mmd_delay, dtc_code0_delay=code0, vctrl=ratio_channel["vctrl"],
    )


def bias_taps(corner):
    """The bias block's force taps (V), loaded as in the loop."""
    body = "\n".join([
        "Vsupply VDD 0 {vdd}",
        "Ven en 0 {vdd}",
        "Xbias en ibp_cp ibn_vco ibn_dtc ibn_smp vmid vlo vhi VDD 0 bias",
        "Nibp ibp_cp ibp_cp 0 0 nmos_lvt l=40n nfin=4",
        "Nibn_vco ibn_vco ibn_vco VDD VDD pmos_lvt l=40n nfin=4",
        "Nibn_dtc ibn_dtc ibn_dtc VDD VDD pmos_lvt l=40n nfin=4",
        "Nibn_smp ibn_smp ibn_smp VDD VDD pmos_lvt l=40n nfin=4",
        ".control",
        "op",
        "echo tap_low = $&v(vlo)",
        "echo tap_mid = $&v(vmid)",
        "echo tap_high = $&v(vhi)",
        ".endc",
    ])
    values = spice.simulate(corner, "model_taps", body, measures=["tap_low", "tap_mid", "tap_high"])
    return values["tap_low"], values["tap_mid"], values["tap_high"]


def other_band(mid_window, band, target_hz):
    """The other band of the pair that brackets the target at mid-window, or None at an end."""
    other = band + 1 if mid_window(band) > target_hz else band - 1
    return other if 0 <= other < BANDS else None


def tuning_runs(corner, mid_window, ratios, paired, taps):
    """Oscillator runs on the band of each channel at the outer taps and mid, beside what its
    search and close pair ran, on the first channel's band across the whole control window too,
    and on the other band of the pair of each channel in paired at the outer taps and mid.
    Returns {band of a channel: points} and {other band: points}, each point a (vctrl, f_I) pair."""
    outer = [taps[0], taps[2]]
    # The first band runs at both window ends, two tap spacings either side of mid and halfway
    # between, where the ring's curve flattens, so that the shape fitted to every band's runs
    # keeps rising. Without the halfway runs the ff fit fell at the top end.
    low, high = vco.window(corner)
    below, above = 2 * taps[0] - taps[1], 2 * taps[2] - taps[1]
    across = [low, (low + below) / 2, below, above, (above + high) / 2, high]
    kept, others = {}, {}
    for ratio in ratios:
        band = blocks.choose_band(mid_window, ratio * REFERENCE_HZ)
        if band not in kept:
            kept[band] = mid_window.oscillator.curve(band, [*outer, mid_window.vmid, *([] if kept else across)])
    for ratio in paired:
        target = ratio * REFERENCE_HZ
        other = other_band(mid_window, blocks.choose_band(mid_window, target), target)
        if other is not None and other not in kept and other not in others:
            others[other] = mid_window.oscillator.curve(other, [*outer, mid_window.vmid])
    return {band: mid_window.oscillator.curve(band) for band in kept}, others


def fitted_shape(points, v_mid, degree=SHAPE_DEGREE):
    """Frequency at v_mid and the shape's coefficients of (vctrl - v_mid)^j over it, from a
    least-squares polynomial through points, and its largest misfit."""
    volts, freqs = (np.array(x, dtype=float) for x in zip(*points))
    degree = min(degree, volts.size - 1)
    if volts.size < 3 or not (np.all(np.isfinite(freqs)) and np.all(freqs > 0)):
        raise measure.MeasurementError(f"a tuning curve needs three or more positive points, got {points}")
    terms = np.polyfit(volts - v_mid, freqs, degree)[::-1]
    misfit = np.max(np.abs(np.polyval(terms[::-1], volts - v_mid) / freqs - 1))
    return float(terms[0]), [float(t / terms[0]) for t in terms[1:]], float(misfit)


def shape_ratio(shape, x):
    return 1 + sum(c * x ** (j + 1) for j, c in enumerate(shape))


def borrowed_level(points, shape, v_mid):
    """Frequency at v_mid of a band that takes another's shape, by least squares over its own
    points, and their largest misfit."""
    ratios = np.array([shape_ratio(shape, v - v_mid) for v, _ in points])
    freqs = np.array([f for _, f in points])
    level = float(np.sum(freqs * ratios) / np.sum(ratios * ratios))
    return level, float(np.max(np.abs(level * ratios / freqs - 1)))


def band_table(mid_window, kept, others, v_mid):
    """Frequency at v_mid and shape of all bands. The shape is one fit to the runs of every band
    in kept, each over its own mid-window run, since the bands of a corner share it. A band that was run takes it at the level of its own runs, and every other band at
    the level of its mid-window run or, where the search never ran it, of its neighbours' runs
    interpolated in period. Returns the frequencies, the shapes and notes."""
    if not kept:
        raise measure.MeasurementError("no band was run for the shape")
    pooled = []
    for band, points in sorted(kept.items()):
        middle = dict(points).get(mid_window.vmid)
        if middle is None:
            raise measure.MeasurementError(f"band {band} has no run at mid-window")
        pooled += [(v, f / middle) for v, f in points]
    pooled.sort()
    level, shape, misfit = fitted_shape(pooled, v_mid)
    notes = [f"one degree-{len(shape)} shape through the {len(pooled)} runs of bands"
             f" {', '.join(str(b) for b in sorted(kept))} from {pooled[0][0]:.4f} to {pooled[-1][0]:.4f} V, within"
             f" {misfit * 1e6:.0f} ppm"]
    levels = {}
    for band, points in sorted({**kept, **others}.items()):
        levels[band], misfit = borrowed_level(points, shape, v_mid)
        notes.append(f"band {band}: {len(points)} runs from {points[0][0]:.4f} to {points[-1][0]:.4f} V, within"
                     f" {misfit * 1e6:.0f} ppm of the shape")
    known = sorted(mid_window.seen)
    periods = np.interp(np.arange(BANDS), known, [1 / mid_window.seen[b] for b in known])
    for band in range(BANDS):
        if band not in levels:
            levels[band] = float(1 / periods[band] / shape_ratio(shape, mid_window.vmid - v_mid))
    notes.append(f"bands {', '.join(str(b) for b in range(BANDS) if b not in kept and b not in others)} take the"
                 " shape from their own mid-window runs or, where the search never ran them, in period between runs")
    return [levels[b] for b in range(BANDS)], [shape] * BANDS, notes


def plant_parameters(corner, table, currents, filter_values, dtc_values, mmd_delay, pump_offset, taps,
                     force_resistance, edges):
    r, c1, c2 = filter_values
    lsb, coarse, code0 = dtc_values
    frequencies, shapes = table
    return PlantParameters(
        f_ref=REFERENCE_HZ, vdd=corner.vdd, v_low=taps[0], v_mid=taps[1], v_high=taps[2],
        band_frequency=frequencies, band_shape=shapes, shape_low=blocks.WINDOW_MARGIN,
        shape_high=corner.vdd - blocks.WINDOW_MARGIN, icp=currents, r=r, c1=c1, c2=c2,
        dtc_lsb=lsb, dtc_coarse_step=coarse, dtc_code0_delay=code0,
        dtc_last_delay=edges["last_code0"], dtc_output_to_last=edges["last_top"] - edges["output_top"],
        early_delay=edges["fb_to_early"], force_resistance=force_resistance,
        mmd_delay=mmd_delay, pump_offset=pump_offset, window=WINDOW_PS * 1e-12,
        early_offset=-early_trim.PRESET * EARLY_TRIM_STEP, early_trim_step=EARLY_TRIM_STEP,
    )


def dtc_delays(corner, taps=INL_TAPS):
    """Delay of the DTC's coarse-tap codes (s), each from a deck that starts from the DTC's rest
    listing and steps at 3 ps, within 0.05 ps of a run at 1 ps. Codes 0 and 63 come from the
    decks of blocks.dtc_edges."""
    rest = blocks.dtc_rest_listing(corner)
    codes = [(blocks.DTC_COARSE_TAPS - 1) << blocks.DTC_FINE_BITS, *(tap << blocks.DTC_FINE_BITS for tap in taps)]
    results = dict(spice.run_many([(blocks.dtc_run_static, (corner, code, blocks.dtc_static_stop(code), False, rest)) for code in codes]))
    return {code: results[code]["delay"] for code in codes}


def coarse_inl(delays, dtc_values, taps=INL_TAPS):
    """INL of each code (s) from the coarse taps: the measured delay of each tap in taps
    against the line through tap 0 and the last tap, interpolated between the taps."""
    return inl_from_taps(taps, [delays.get(tap << blocks.DTC_FINE_BITS, np.nan) for tap in taps], dtc_values)


def inl_from_taps(taps, delays, dtc_values):
    _, coarse, code0 = dtc_values
    last = blocks.DTC_COARSE_TAPS - 1
    if len(taps) != len(delays) or not all(np.isfinite(d) and d > 0 for d in delays):
        raise measure.MeasurementError(f"tap delays {delays} are not positive")
    known = [0, *taps, last]
    errors = [0.0, *[d - (code0 + tap * coarse) for tap, d in zip(taps, delays)], 0.0]
    tap_inl = np.interp(np.arange(blocks.DTC_COARSE_TAPS), known, errors)
    return np.repeat(tap_inl, 1 << blocks.DTC_FINE_BITS)


def tag(ratio):
    return f"{ratio:.1f}".replace(".", "p")


def missing(rows, figure, error):
    rows.note(f"{figure} not printed: {error}")
    print(f"model bench: {figure} not printed: {error}", file=sys.stderr)


class Rows(list):
    """Printed rows in order. A row's name repeats once for each channel, since every
    printed value is judged."""

    def items(self):
        return iter(self)

    def add(self, name, value):
        if not np.isfinite(value):
            raise SimulationError(f"{name} is not finite")
        self.append((name, float(value)))

    def note(self, text):
        print(f"# {text}")

    def show(self):
        for name, value in self:
            print(f"{name} = {value:.6g}")


def lock_time(rows, ratio, result):
    """A cold start's lock time (us), or None with a note naming the channel that failed."""
    if result["cal_fail"] or result["lock_time_us"] is None:
        missing(rows, "lock_time_us", f"no lock on channel {ratio} (cal_fail {result['cal_fail']})")
        return None
    return result["lock_time_us"]


NOISE_RECORD = "noise_record.json"
RECORD_FIELDS = ("f_ref", "ratio", "k_f", "icp", "r", "c1", "c2", "pump_offset", "dtc_lsb", "dtc_coarse_step",
                 "mmd_delay", "dtc_code0_delay", "vctrl")
SOURCE_FIELDS = ("temperature_k", "vco_white", "vco_flicker", "pump_white", "pump_flicker", "reference_jitter",
                 "reference_flicker", "dtc_jitter", "dtc_flicker")


def write_noise_record(folder, corner_name, p, sources):
    """The jitter channel's loop and noise sources, for the phase noise plot."""
    record = {
        "corner": corner_name,
        "loop": {name: float(getattr(p, name)) for name in RECORD_FIELDS},
        "sources": {name: float(getattr(sources, name)) for name in SOURCE_FIELDS},
    }
    path = Path(folder) / NOISE_RECORD
    path.write_text(json.dumps(record, indent=1))
    return path


def lock_point(plant, band, ratio):
    """The vctrl at which the band reaches the channel and the local k_f there (1/V)."""
    curve = TuningCurve(plant, band)
    vctrl = curve.vctrl(ratio * plant.f_ref)
    if vctrl is None:
        raise measure.MeasurementError(f"band {band} never reaches channel {ratio}")
    return vctrl, curve.k_f(vctrl)


def true_counts(plant, band, ratio):
    """The counts over the logic's k_f window on the low and high taps, unrounded."""
    from tests.logic.plants import split_ratio

    curve = TuningCurve(plant, band)
    n_int = split_ratio(ratio)[0]
    return [trim.COUNT_LENGTH * curve.frequency(v) / (n_int * plant.f_ref) for v in (plant.v_low, plant.v_high)]


def kf_read(rows, plant, ratio, result):
    """The k_f that the logic's counts read at the worst window phase, against the local k_f at the
    lock point of the band it kept, through the logic's own arithmetic."""
    from tests.logic.plants import split_ratio

    band = result["band"]
    vctrl, local = lock_point(plant, band, ratio)
    counts = true_counts(plant, band, ratio)
    read = [result["low_count"], result["high_count"]]
    if any(abs(r - c) > COUNT_TOLERANCE for r, c in zip(read, counts)):
        raise measure.MeasurementError(f"the logic counted {read} where the plant gives {[round(c, 2) for c in counts]}")
    n_int, frac = split_ratio(ratio)
    span = plant.v_high - plant.v_low
    error, worst, code = trim.worst_phase(counts, n_int, frac, span, local)
    rows.note(f"k_f read on {ratio:.6f}: band {band} locks at {vctrl:.4f} V, local k_f {local:.4f} per V; the cold start"
              f" counted {read} (true {', '.join(f'{c:.2f}' for c in counts)}) and read"
              f" {trim.k_f(*read, n_int, frac, span):.4f} per V; at the worst window phase {list(worst)} read"
              f" {local * (1 + error):.4f} per V, code {code}")
    rows.add("kf_read_error_pct", abs(error) * 100)


def channel_lock_points(plant, ratios, half_window):
    """(ratio, band, vctrl) of each channel on the band that the search keeps, the nearer at
    mid-window, or on the other band of its pair where the nearer misses the window."""
    from tests.logic.plants import search_pair

    points = []
    for ratio in ratios:
        target = ratio * plant.f_ref
        for band in search_pair(plant, target):
            vctrl = None if band is None else TuningCurve(plant, band).vctrl(target)
            if vctrl is not None and abs(vctrl - plant.v_mid) <= half_window:
                points.append((ratio, band, vctrl))
                break
    if not points:
        raise measure.MeasurementError(f"no band reaches any of channels {ratios[0]} to {ratios[-1]} within the window")
    return points


def fitted_trim(plant, points):
    """The shape and tilt, each in 1/2^SHAPE_BITS, whose design curve best matches the plant's slope
    over its secant between the taps at the lock points, in least squares of the relative error, with
    u from the straight line through the tap frequencies as the logic takes it."""
    if len(points) < 2:
        raise measure.MeasurementError("the shape and tilt need two or more lock points")
    half = (plant.v_high - plant.v_low) / 2
    lines, targets = [], []
    for ratio, band, vctrl in points:
        curve = TuningCurve(plant, band)
        low, high = curve.frequency(plant.v_low), curve.frequency(plant.v_high)
        target = ratio * plant.f_ref
        u = (2 * target - low - high) / (high - low)
        ratio_true = curve.slope(vctrl) * 2 * half / (high - low)
        # ratio_true (1 - rho) = 1 - 3 rho u^2 + 2 tau u, over ratio_true
        lines.append([(ratio_true - 3 * u * u) / ratio_true, 2 * u / ratio_true])
        targets.append((ratio_true - 1) / ratio_true)
    (rho, tau), *_ = np.linalg.lstsq(np.array(lines), np.array(targets), rcond=None)
    unit = 1 << trim.SHAPE_BITS
    return float(rho * unit), float(tau * unit)


def channel_read_error(plant, points, shape=trim.SHAPE, tilt=trim.TILT):
    """The largest k_f read error over the lock points at the worst window phase, through the logic's
    arithmetic at the given shape and tilt, and the channel where it falls."""
    from tests.logic.plants import split_ratio

    worst = None
    for ratio, band, vctrl in points:
        n_int, frac = split_ratio(ratio)
        curve = TuningCurve(plant, band)
        error = trim.worst_phase(true_counts(plant, band, ratio), n_int, frac, plant.v_high - plant.v_low,
                                 curve.k_f(vctrl), shape, tilt)[0]
        if worst is None or abs(error) > worst[0]:
            worst = (abs(error), ratio)
    return worst


def add_trim_rows(rows, plant):
    """The shape and tilt that fit this corner's tuning curve over every channel, and the k_f read's
    largest error over them at the logic's reset shape and tilt."""
    from tests.logic.plants import HALF_WINDOW_V

    points = channel_lock_points(plant, SWEEP_CHANNELS, HALF_WINDOW_V)
    shape, tilt = fitted_trim(plant, points)
    error, ratio = channel_read_error(plant, points)
    rows.note(f"pump trim: over channels {SWEEP_CHANNELS[0]} to {SWEEP_CHANNELS[-1]} in steps of"
              f" {SWEEP_CHANNELS[1] - SWEEP_CHANNELS[0]:.2f}, lock points from"
              f" {min(v for *_, v in points) - plant.v_mid:+.4f} to {max(v for *_, v in points) - plant.v_mid:+.4f} V"
              f" about mid, the fitted shape and tilt are {shape:.1f} and {tilt:.1f} against the reset {trim.SHAPE} and"
              f" {trim.TILT}, which read k_f at worst {error * 100:.2f}% off on {ratio:.2f} at the worst window phase")
    rows.add("trim_shape_fitted", shape)
    rows.add("trim_tilt_fitted", tilt)
    rows.add("kf_read_every_channel_pct", error * 100)


def add_loop_rows(rows, channels, plants, started, filter_values, dtc_values, mmd_delay, names=None):
    """Crossover, bandwidth and phase margin of each channel at the pump code that the logic's
    own cold start chose, with the local k_f at the lock point of the band it kept. names gives
    the row name of a channel in place of its ratio."""
    names = names or {}
    for ratio, found in channels.items():
        result = started[ratio]
        code = result["icp_code"]
        vctrl, local = lock_point(plants[ratio], result["band"], ratio)
        chosen = {**found, "icp": found["currents"][code], "k_f": local, "vctrl": vctrl}
        p = loop_parameters(chosen, filter_values, dtc_values, mmd_delay)
        rows.note(f"channel {ratio:.6f}: the cold start chose I_cp code {code} at {chosen['icp'] * 1e6:.2f} uA on band"
                  f" {result['band']}, k_f {local:.4f} per V at {vctrl:.4f} V (nearest code {found['icp_code']})")
        rows.add(f"icp_code_chosen_{names.get(ratio, tag(ratio))}", code)
        rows.add("crossover_mhz", loop.crossover_hz(p) / 1e6)
        rows.add("bandwidth_mhz", loop.closed_loop_bandwidth_hz(p) / 1e6)
        rows.add("phase_margin_deg", loop.phase_margin_deg(p))


def add_lock_times(rows, lock_times):
    """Every channel's lock time, or none of them when any cold start failed, so that a
    corner never passes on part of its channels."""
    if not lock_times or any(t is None for t in lock_times):
        rows.note("no lock_time_us printed at this corner, since a cold start did not lock")
        return
    for value in lock_times:
        rows.add("lock_time_us", value)


def figures(corner):
    rows = Rows()
    try:
        measure_rows(corner, rows)
    except measure.MeasurementError as error:
        rows.show()
        raise SimulationError(f"{error}; the rows above were measured before it") from error
    except SimulationError:
        rows.show()
        raise
    return rows


def either(function, *args):
    """The function's result, or the MissingPart it raised, so that a part left out of a planted
    copy is written as missing in the rows' own order, also from a worker thread."""
    try:
        return function(*args)
    except MissingPart as error:
        return error


def channel_curves(corner, mid_window):
    """Each channel's operating point and pump currents, the bias block's taps, and the tuning
    runs across the window that the plant's bands take."""
    points = blocks.with_currents(corner, [blocks.tuning_point(corner, mid_window, ratio) for ratio in CHANNELS])
    taps = bias_taps(corner)
    kept, others = tuning_runs(corner, mid_window, [*CHANNELS, *CURVE_CHANNELS], [FALLBACK_NEAR], taps)
    return points, taps, kept, others


def static_offsets(corner, lead):
    """The seeded pump offsets with fb through the DTC, whose delay is lead."""
    found = part("benches.pump", "static_offsets")
    return found(corner, OFFSET_SEEDS, feedback=blocks.dtc_feedback(corner.vdd), lead=lead)


def edges_and_offsets(corner):
    """The DTC's edges, then the seeded pump offsets, whose feedback source leads by the DTC's delay."""
    edges = blocks.dtc_edges(corner)
    delays = edges["delays"]
    lsb = (delays[blocks.DTC_FINE_TOP] - delays[0]) / blocks.DTC_FINE_TOP
    return edges, either(static_offsets, corner, blocks.feedback_lead(delays[0], lsb))


def measure_rows(corner, rows):
    # independent block runs side by side, each waiting for a core of its own
    mid_window = blocks.MidWindow(corner)
    jobs = [
        (blocks.filter_admittance, (corner,)),
        (dtc_delays, (corner,)),
        (channel_curves, (corner, mid_window)),
        (blocks.mmd_delay, (corner, JITTER_CHANNEL * REFERENCE_HZ)),
        (blocks.force_path_waves, (corner,)),
        (edges_and_offsets, (corner,)),
    ]
    admittance, delays, (points, taps, kept, others), mmd_delay, force_waves, (edges, offsets) = spice.run_many(
        jobs, workers=len(jobs))
    filter_values = blocks.fit_filter(blocks.FILTER_FREQUENCIES, admittance)
    delays = {**delays, **edges["delays"]}
    force_resistance, force_taps, force_misfit = blocks.fit_force_path(*force_waves, filter_values)
    force_constant = blocks.settling_time_constant(filter_values, force_resistance)
    dtc_values = blocks.steps_from([delays[code] for code in blocks.DTC_CODES])
    channels = dict(zip(CHANNELS, points))

    rows.note("model figures from block simulations at this corner; filter R, C1, C2 from an AC run of"
              " loop_filter; mmd delay measured at 2.4 GHz over the first div period after reset and used for every channel")
    for ratio, found in channels.items():
        p = loop_parameters(found, filter_values, dtc_values, mmd_delay)
        rows.note(f"channel {ratio}: band {found['band']}, vctrl {found['vctrl']:.4f} V,"
                  f" k_f {found['k_f']:.4f} per V, nearest I_cp code {found['icp_code']} at {found['icp'] * 1e6:.2f} uA")
        rows.add(f"kf_per_v_{tag(ratio)}", found["k_f"])
        rows.add(f"icp_ua_{tag(ratio)}", found["icp"] * 1e6)
        rows.add(f"icp_code_{tag(ratio)}", found["icp_code"])
        rows.add(f"band_{tag(ratio)}", found["band"])
    r, c1, c2 = filter_values
    rows.add("filter_r_kohm", r / 1e3)
    rows.add("filter_c1_pf", c1 * 1e12)
    rows.add("filter_c2_pf", c2 * 1e12)
    rows.add("dtc_lsb_ps", dtc_values[0] * 1e12)
    rows.add("dtc_coarse_step_ps", dtc_values[1] * 1e12)
    rows.add("mmd_delay_ps", mmd_delay * 1e12)
    rows.note(f"force path: the tap's follower behind {force_resistance:.1f} ohm into the fitted filter's integrating"
              f" node, taps {force_taps[0]:.4f} and {force_taps[1]:.4f} V while forced, {force_misfit * 1e3:.3f} mV rms misfit")
    rows.add("force_resistance_kohm", force_resistance / 1e3)
    rows.add("force_time_constant_us", force_constant * 1e6)
    rows.add("dtc_last_code0_ps", edges["last_code0"] * 1e12)
    rows.add("dtc_last_top_ps", edges["last_top"] * 1e12)
    rows.add("fb_to_early_ps", edges["fb_to_early"] * 1e12)

    if isinstance(offsets, MissingPart):
        missing(rows, "lock_time_us", offsets)
        offsets = None
    else:
        offsets = np.asarray(offsets, dtype=float)
        if offsets.size != len(OFFSET_SEEDS) or not np.all(np.isfinite(offsets)):
            raise SimulationError(f"static offsets {offsets} over seeds {OFFSET_SEEDS}")
        rows.note(f"pump offsets over seeds {', '.join(map(str, OFFSET_SEEDS))} with fb through the DTC at code"
                  f" {blocks.OFFSET_DTC_CODE}, driven as the dtc bench drives it and loaded as in the loop, the DTC"
                  " itself without mismatch")
        rows.add("pump_offset_min_ps", offsets.min() * 1e12)
        rows.add("pump_offset_max_ps", offsets.max() * 1e12)

    jitter_channel = channels[JITTER_CHANNEL]
    inl = coarse_inl(delays, dtc_values)
    spur_loop = loop_parameters(jitter_channel, filter_values, dtc_values, mmd_delay).with_changes(dtc_inl=inl)
    found = {pair: spurs.channel_spurs(spur_loop, *pair) for pair in SPUR_CHANNELS}
    rows.note("spur_dbc is the worst fractional spur of the event-driven model on channels N + F / 65536 for (N, F) in"
              f" {', '.join(str(pair) for pair in SPUR_CHANNELS)}, with channel 9.6's loop, the DTC's measured steps and"
              f" coarse-tap INL (taps 0, {', '.join(str(t) for t in INL_TAPS)} and 15 simulated, fine INL not"
              " simulated), and the DTC gain one fine step off its converged value")
    level, offset, _ = spurs.worst_of(found.values())
    rows.add("spur_dbc", level)
    rows.add("spur_offset_mhz", offset / 1e6)
    rows.add("dtc_inl_max_ps", np.max(np.abs(inl)) * 1e12)
    residue_jitter = found[JITTER_SPUR_CHANNEL][2]

    # the cold starts and the noise runs side by side
    cold_start = either(part, "benches.logic", "cold_start") if offsets is not None else None
    sources = either(part, "benches.noise", "sources")
    plants = {}
    writes = {}
    fallback = None
    if offsets is not None and not isinstance(cold_start, MissingPart):
        from tests.logic.plants import FALLBACK_SECOND_BAND_WRITES, FALLBACK_WRITES, fallback_ratio

        worst_offset = float(offsets[np.argmax(np.abs(offsets))])
        table = band_table(mid_window, kept, others, taps[1])
        for note in table[2]:
            rows.note(f"tuning: {note}")
        for ratio, source in LOCK_CHANNELS:
            plants[ratio] = plant_parameters(
                corner, table[:2], channels[source]["currents"], filter_values, dtc_values, mmd_delay, worst_offset, taps,
                force_resistance, edges,
            )
        fallback = fallback_ratio(plants[FALLBACK_NEAR], FALLBACK_NEAR)
        plants[fallback] = plants[FALLBACK_NEAR]
        writes[fallback] = (FALLBACK_WRITES, FALLBACK_SECOND_BAND_WRITES)
        rows.note(f"cold start on {fallback:.6f}, midway between the bands of {FALLBACK_NEAR}'s pair, with half_window 0 mV"
                  " until the sequencer turns to its second band and 130 mV after, since on these curves no channel's"
                  " first band misses a fixed window")
        for ratio, plant in plants.items():
            plant.save(corner.folder / f"model_plant_{ratio:.6f}.json")
        add_trim_rows(rows, plants[FALLBACK_NEAR])
    jobs = [(cold_start, (plant, ratio, LOCK_SEED, corner.folder, *writes.get(ratio, ((), ())))) for ratio, plant in plants.items()]
    if not isinstance(sources, MissingPart):
        jobs.append((sources, (corner, jitter_channel["band"], jitter_channel["vctrl"], jitter_channel["icp_code"])))
    results = spice.run_many(jobs, workers=max(len(jobs), 1))

    if isinstance(cold_start, MissingPart):
        missing(rows, "lock_time_us", cold_start)
        missing(rows, "bandwidth_mhz", cold_start)
    elif plants:
        lock_times = []
        started = {}
        for (ratio, plant), result in zip(plants.items(), results):
            rows.note(f"cold start on {ratio:.6f} with the logic in Icarus around model.plant: band {result['band']},"
                      f" I_cp code {result['icp_code']}, DTC gain {result['gain']}, cal_fail {result['cal_fail']},"
                      f" second band {result['second_band']}; the early flop's threshold is taken as zero at the"
                      " trim's reset preset, with 1 ps a code")
            if ratio == fallback and result["second_band"] != 1:
                raise SimulationError(f"the cold start on {ratio:.6f} kept its first band")
            lock_times.append(lock_time(rows, ratio, result))
            started[ratio] = result
            if result["lock_time_us"] is not None:
                kf_read(rows, plant, ratio, result)
        add_lock_times(rows, lock_times)
        waits = {result["force_time"] for result in started.values()}
        if len(waits) != 1:
            raise SimulationError(f"the cold starts waited {sorted(waits)} cycles after a force change")
        rows.add("force_wait_time_constants", waits.pop() * REFERENCE_CYCLE / force_constant)
        looped = {**channels, fallback: {**channels[FALLBACK_NEAR], "ratio": fallback}}
        if all(started[ratio]["lock_time_us"] is not None for ratio in looped):
            add_loop_rows(rows, looped, plants, started, filter_values, dtc_values, mmd_delay, {fallback: "fallback"})
        else:
            rows.note("no bandwidth or phase margin printed at this corner, since a cold start did not lock")

    jitter_by_source = either(part, "model.noise", "jitter_by_source")
    if isinstance(sources, MissingPart) or isinstance(jitter_by_source, MissingPart):
        missing(rows, "jitter_ps", sources if isinstance(sources, MissingPart) else jitter_by_source)
    else:
        p = loop_parameters(jitter_channel, filter_values, dtc_values, mmd_delay)
        jitter = jitter_by_source(p, results[len(plants)])
        write_noise_record(corner.folder, corner.name, p, results[len(plants)])
        jitter["dtc_residue"] = residue_jitter
        rows.note(JITTER_NOTE + "; the DTC residue after LMS is the deterministic part from the spur model")
        for name, value in jitter.items():
            if name != "total":
                rows.add(f"jitter_{name}_ps", value * 1e12)
        random_part = jitter["total"]
        rows.add("jitter_ps", np.sqrt(random_part**2 + residue_jitter**2) * 1e12)
