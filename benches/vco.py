from collections import OrderedDict

import numpy as np

from benches import measure, spice
from benches.measure import MeasurementError

BANDS = 32
WINDOW_MARGIN = 0.2
SETTLE_CYCLES = 4
AVERAGE_CYCLES = 10
STEPS_PER_CYCLE = 60
LONGEST_STEP = 3e-12
OUTPUT_LOAD = 1e-15


def window(corner):
    return WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN


def period_guess(band):
    # A loose tt-like guess of the ring period, used only for the time step
    # and the stop time. The run ends early once both edge measures are found.
    return (1.0 + 0.11 * band) / 8.5e9


def deck(corner, band, vctrl):
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} outside 0 to {BANDS - 1}")
    guess = period_guess(band)
    # Steps over about 5 ps abort on the divider's latch edges, so the step is capped.
    step = min(guess / STEPS_PER_CYCLE, LONGEST_STEP)
    stop = 2e-9 + 60 * guess
    bits = "\n".join(
        f"Vband{i} band{i} 0 {corner.vdd if (band >> i) & 1 else 0.0}" for i in range(5)
    )
    loads = "\n".join(f"Cload_{n} {n} 0 {OUTPUT_LOAD}" for n in ("i", "q", "ib", "qb"))
    half = corner.vdd / 2
    return f"""
Vsupply vdd 0 {corner.vdd}
Vvco vdd_vco 0 {corner.vdd}
Vcontrol vctrl 0 {vctrl}
Venable en 0 {corner.vdd}
Vreset rst_n 0 {corner.vdd}
{bits}
Xvco vctrl band0 band1 band2 band3 band4 en ck ckb vdd_vco 0 vco
Xdivider ck ckb rst_n i q ib qb vdd 0 div2
{loads}
* kick one differential pair so the ring leaves its balanced point at once
.ic v(xvco.p0)=0 v(xvco.n0)={corner.vdd}
.options method=trap autostop
.meas tran settled when v(ck)={half} rise={SETTLE_CYCLES}
.meas tran finished when v(ck)={half} rise={SETTLE_CYCLES + AVERAGE_CYCLES}
.tran {step:.4g} {stop:.4g} 0 {step:.4g}
.control
run
set filetype=ascii
write vco.raw v(ck) i(vvco)
.endc
"""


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
    jobs = [(frequency, (corner, band, v)) for band in range(BANDS) for v in voltages]
    results = spice.run_many(jobs)
    table = np.array([f for f, _ in results]).reshape(BANDS, len(voltages))
    current = np.array([i for _, i in results]).reshape(BANDS, len(voltages))
    return table, current


def figures(corner):
    low_v, high_v = window(corner)
    table, _ = sweep(corner, (low_v, high_v))
    low, high = table[:, 0], table[:, 1]
    lowest, highest = output_range(low, high)
    gains = fractional_gain(low, high, high_v - low_v)
    out = OrderedDict()
    out["fout_low_ghz"] = lowest / 1e9
    out["fout_high_ghz"] = highest / 1e9
    out["band_overlap_pct"] = band_overlap(low, high)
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
