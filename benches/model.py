import importlib
import json
import sys
from pathlib import Path

import numpy as np

from benches import blocks, dtc, early_trim, measure, spice, vco
from benches.spice import SimulationError
from model import loop, spurs
from model.parameters import LoopParameters
from model.plant import BANDS, PlantParameters

REFERENCE_HZ = 250e6
CHANNELS = (6.4, 8.0, 9.6)
JITTER_CHANNEL = 9.6
# cold starts as (ratio, measured channel whose band and pump currents it takes); on
# 6 + 65535/65536 every second dithered edge takes one of the DTC's largest codes
LOCK_CHANNELS = ((6.4, 6.4), (6 + 65535 / 65536, 6.4), (8.0, 8.0), (8.0 + 2**-16, 8.0), (9.6, 9.6))
# the k_f read's limit, a third of the pump trim's 1.155x step
KF_READ_LIMIT_PCT = 5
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


def band_frequencies(mid_window, taps_mid, k_f):
    """I frequency of all bands at the mid tap. Bands the search never simulated are
    interpolated in period between the simulated ones."""
    known = sorted(mid_window.seen)
    periods = np.interp(np.arange(BANDS), known, [1 / mid_window.seen[b] for b in known])
    return [float(f * (1 + k_f * (taps_mid - mid_window.vmid))) for f in 1 / periods]


def plant_parameters(corner, mid_window, lock_channel, filter_values, dtc_values, mmd_delay, pump_offset, taps,
                     force_resistance, edges):
    r, c1, c2 = filter_values
    lsb, coarse, code0 = dtc_values
    k_f = lock_channel["k_f"]
    return PlantParameters(
        f_ref=REFERENCE_HZ, vdd=corner.vdd, v_low=taps[0], v_mid=taps[1], v_high=taps[2],
        band_frequency=band_frequencies(mid_window, taps[1], k_f), band_k_f=[k_f] * BANDS,
        icp=lock_channel["currents"], r=r, c1=c1, c2=c2,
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
    rest = dtc.rest_listing(corner)
    codes = [(dtc.COARSE_TAPS - 1) << dtc.FINE_BITS, *(tap << dtc.FINE_BITS for tap in taps)]
    results = dict(spice.run_many([(dtc.run_static, (corner, code, dtc.static_stop(code), False, rest)) for code in codes]))
    return {code: results[code]["delay"] for code in codes}


def coarse_inl(delays, dtc_values, taps=INL_TAPS):
    """INL of each code (s) from the coarse taps: the measured delay of each tap in taps
    against the line through tap 0 and the last tap, interpolated between the taps."""
    return inl_from_taps(taps, [delays.get(tap << dtc.FINE_BITS, np.nan) for tap in taps], dtc_values)


def inl_from_taps(taps, delays, dtc_values):
    _, coarse, code0 = dtc_values
    last = dtc.COARSE_TAPS - 1
    if len(taps) != len(delays) or not all(np.isfinite(d) and d > 0 for d in delays):
        raise measure.MeasurementError(f"tap delays {delays} are not positive")
    known = [0, *taps, last]
    errors = [0.0, *[d - (code0 + tap * coarse) for tap, d in zip(taps, delays)], 0.0]
    tap_inl = np.interp(np.arange(dtc.COARSE_TAPS), known, errors)
    return np.repeat(tap_inl, 1 << dtc.FINE_BITS)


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


def counted_k_f(plant, low_count, high_count):
    """k_f (1/V) from the logic's two counts on the forced taps, over the plant's tap span."""
    if not (0 < low_count < high_count):
        raise measure.MeasurementError(f"k_f counts {low_count} and {high_count} do not rise from low to high")
    return 2 * (high_count - low_count) / ((high_count + low_count) * (plant.v_high - plant.v_low))


def kf_read(rows, plant, result):
    """The k_f that the logic's own counts read, against the plant's local k_f at its band."""
    local = plant.band_k_f[result["band"]]
    counted = counted_k_f(plant, result["low_count"], result["high_count"])
    rows.note(f"k_f read {counted:.4f} per V from counts {result['low_count']} and {result['high_count']},"
              f" local {local:.4f} per V")
    rows.add("kf_read_error_pct", abs(counted / local - 1) * 100)


def add_loop_rows(rows, channels, started, filter_values, dtc_values, mmd_delay):
    """Crossover, bandwidth and phase margin of each channel at the pump code that the logic's
    own cold start chose."""
    for ratio, found in channels.items():
        code = started[ratio]["icp_code"]
        chosen = {**found, "icp": found["currents"][code]}
        p = loop_parameters(chosen, filter_values, dtc_values, mmd_delay)
        rows.note(f"channel {ratio}: the cold start chose I_cp code {code} at {chosen['icp'] * 1e6:.2f} uA"
                  f" (nearest code {found['icp_code']})")
        rows.add(f"icp_code_chosen_{tag(ratio)}", code)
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


def channel_points(corner, mid_window):
    return blocks.with_currents(corner, [blocks.tuning_point(corner, mid_window, ratio) for ratio in CHANNELS])


def static_offsets(corner):
    return part("benches.pump", "static_offsets")(corner, OFFSET_SEEDS)


def measure_rows(corner, rows):
    # independent block runs side by side, each waiting for a core of its own
    mid_window = blocks.MidWindow(corner)
    jobs = [
        (blocks.filter_admittance, (corner,)),
        (dtc_delays, (corner,)),
        (channel_points, (corner, mid_window)),
        (blocks.mmd_delay, (corner, JITTER_CHANNEL * REFERENCE_HZ)),
        (either, (static_offsets, corner)),
        (blocks.force_path_waves, (corner,)),
        (blocks.dtc_edges, (corner,)),
    ]
    admittance, delays, points, mmd_delay, offsets, force_waves, edges = spice.run_many(jobs, workers=len(jobs))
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
    plants = []
    if offsets is not None and not isinstance(cold_start, MissingPart):
        taps = bias_taps(corner)
        worst_offset = float(offsets[np.argmax(np.abs(offsets))])
        for ratio, measured in LOCK_CHANNELS:
            plant = plant_parameters(
                corner, mid_window, channels[measured], filter_values, dtc_values, mmd_delay, worst_offset, taps,
                force_resistance, edges,
            )
            plant.save(corner.folder / f"model_plant_{ratio:.6f}.json")
            plants.append((ratio, plant))
    jobs = [(cold_start, (plant, ratio, LOCK_SEED, corner.folder)) for ratio, plant in plants]
    if not isinstance(sources, MissingPart):
        jobs.append((sources, (corner, jitter_channel["band"], jitter_channel["vctrl"], jitter_channel["icp_code"])))
    results = spice.run_many(jobs, workers=max(len(jobs), 1))

    if isinstance(cold_start, MissingPart):
        missing(rows, "lock_time_us", cold_start)
        missing(rows, "bandwidth_mhz", cold_start)
    elif plants:
        lock_times = []
        started = {}
        for (ratio, plant), result in zip(plants, results):
            rows.note(f"cold start on {ratio:.6f} with the logic in Icarus around model.plant: band {result['band']},"
                      f" I_cp code {result['icp_code']}, DTC gain {result['gain']}, cal_fail {result['cal_fail']};"
                      " bands not simulated are interpolated in period, every band takes the channel's k_f at its vctrl,"
                      " the early flop's threshold is taken as zero at the trim's reset preset, with 1 ps a code")
            lock_times.append(lock_time(rows, ratio, result))
            started[ratio] = result
            kf_read(rows, plant, result)
        add_lock_times(rows, lock_times)
        waits = {result["force_time"] for result in started.values()}
        if len(waits) != 1:
            raise SimulationError(f"the cold starts waited {sorted(waits)} cycles after a force change")
        rows.add("force_wait_time_constants", waits.pop() * REFERENCE_CYCLE / force_constant)
        add_loop_rows(rows, channels, started, filter_values, dtc_values, mmd_delay)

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
