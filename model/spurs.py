import math

import numpy as np

from model.loop import EventLoop

FRACTION_BITS = 16
FINE_BITS = 6
FINE_TOP = (1 << FINE_BITS) - 1
COARSE_TAPS = 16
DITHER_BAND = 1 << (FRACTION_BITS - 6)
SETTLE_CYCLES = 2000


def uses_dither(frac):
    """Within 2^-6 of an integer the accumulator dithers by -1/4 and +1/4 on alternate cycles."""
    return frac != 0 and (frac < DITHER_BAND or frac > (1 << FRACTION_BITS) - DITHER_BAND)


def residues(frac, cycles):
    """The share of an I period that the DTC must delay each feedback edge: the accumulator's
    residue q less the dither's running sum D, in [0, 1.25)."""
    full = 1 << FRACTION_BITS
    quarter = full // 4
    dither = uses_dither(frac)
    residue, lowered = 0, False
    shares = np.empty(cycles)
    for k in range(cycles):
        shares[k] = (residue + (quarter if lowered else 0)) / full
        step = (quarter if lowered else -quarter) if dither else 0
        residue = (residue + frac + step) % full
        lowered = (not lowered) and dither
    return shares


def dtc_codes(shares, gain, coarse_step):
    """DTC codes as the logic forms them: the delay in fine steps rounded half up, as many
    coarse taps as fit, and the rest in fine steps."""
    delay = np.floor(shares * gain + 0.5).astype(int)
    coarse = np.minimum(delay // coarse_step, COARSE_TAPS - 1)
    fine = np.clip(delay - coarse * coarse_step, 0, FINE_TOP)
    return (coarse << FINE_BITS) | fine


def dtc_delay(p, codes, coarse_tap):
    """Delay beyond code 0 of the DTC as built: its measured steps and INL at each code."""
    coarse, fine = codes >> FINE_BITS, codes & FINE_TOP
    inl = 0.0 if p.dtc_inl is None else np.asarray(p.dtc_inl)[codes]
    return coarse * coarse_tap + fine * p.dtc_lsb + inl


def residual_errors(p, frac, cycles, gain, coarse_step):
    """Feedback edge error (s) that the DTC leaves each cycle: its delay less the share of an
    I period it must cancel."""
    shares = residues(frac, cycles)
    codes = dtc_codes(shares, gain, coarse_step)
    return dtc_delay(p, codes, p.dtc_coarse_step) - shares / p.f_out


def converged_gain(p, frac, coarse_step, cycles=4096):
    """DTC gain in fine steps that leaves the least mean-square residual on this channel."""
    nominal = round(1 / (p.f_out * p.dtc_lsb))
    candidates = range(max(nominal - 8, 1), nominal + 9)
    cost = [np.mean(residual_errors(p, frac, cycles, g, coarse_step) ** 2) for g in candidates]
    return candidates[int(np.argmin(cost))]


def sequence_period(frac):
    period = (1 << FRACTION_BITS) // math.gcd(frac, 1 << FRACTION_BITS)
    return period if period % 2 == 0 or not uses_dither(frac) else 2 * period


def output_deviation(p, errors, settle=SETTLE_CYCLES):
    """Oscillator time deviation (s) at each reference edge with the DTC's error on every
    feedback edge, from the event-driven loop after settle cycles."""
    loop = EventLoop(p, p.pump_offset)
    deviation = np.empty(errors.size)
    for k, extra in enumerate(errors.tolist()):
        deviation[k] = loop.compare(k * p.period, extra) - extra
    return deviation[settle:]


def spur_levels_dbc(p, deviation):
    """Single-sideband spur level (dBc) at the I output of each line of a periodic deviation
    taken over exactly one period, and the offsets (Hz) of those lines."""
    count = deviation.size
    spectrum = np.fft.rfft(deviation - deviation.mean())[1:]
    amplitude = 2 * np.abs(spectrum) / count
    offsets = np.arange(1, spectrum.size + 1) * p.f_ref / count
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(math.pi * p.f_out * amplitude)
    return offsets, levels


def band_jitter(offsets, deviation_lines, f_low, f_high):
    """rms time deviation (s) of the lines between f_low and f_high."""
    inside = (offsets >= f_low) & (offsets <= f_high)
    return float(np.sqrt(np.sum(deviation_lines[inside] ** 2) / 2))


def channel_spurs(p, n_int, frac, lms_residual=1, f_low=1e4, f_high=1e8):
    """Worst fractional spur on channel n_int + frac / 2^16 with the DTC gain one fine step
    from its converged value on either side, as sign-sign LMS leaves it, and the rms jitter
    of the residue between f_low and f_high. Returns (level dBc, offset Hz, jitter s)."""
    channel = p.with_changes(ratio=n_int + frac / (1 << FRACTION_BITS))
    coarse_step = max(1, round(channel.dtc_coarse_step / channel.dtc_lsb))
    best = converged_gain(channel, frac, coarse_step)
    period = sequence_period(frac)
    worst = (-np.inf, 0.0, 0.0)
    for gain in (best - lms_residual, best + lms_residual):
        errors = residual_errors(channel, frac, SETTLE_CYCLES + period, gain, coarse_step)
        deviation = output_deviation(channel, errors)
        offsets, levels = spur_levels_dbc(channel, deviation)
        lines = 2 * np.abs(np.fft.rfft(deviation - deviation.mean())[1:]) / deviation.size
        index = int(np.argmax(levels))
        found = (float(levels[index]), float(offsets[index]), band_jitter(offsets, lines, f_low, f_high))
        worst = max(worst, found)
    return worst


def worst_of(results):
    """The entry with the highest spur level from (level, offset, jitter) entries."""
    results = list(results)
    if not results or not all(np.isfinite(r[0]) for r in results):
        raise ValueError("no finite spur level to pick from")
    return max(results, key=lambda r: r[0])
