import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise MeasurementError("time and waveform must be equal 1-d arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, wave


def edges(time, wave, level, rising=True):
    """Times at which wave crosses level, interpolated, in one direction."""
    time, wave = _checked(time, wave)
    above = wave >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = wave[index]
    v1 = wave[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def fine_edges(time, wave, level, rising=True):
    """Crossing times of level from a cubic through the four points around each crossing,
    which is far closer than a straight line at a step of a few picoseconds."""
    time, wave = _checked(time, wave)
    coarse = edges(time, wave, level, rising=rising)
    found = []
    for guess in coarse:
        index = int(np.searchsorted(time, guess))
        if index < 2 or index + 2 > time.size:
            continue
        window = slice(index - 2, index + 2)
        centre = time[index - 1]
        scale = time[index] - time[index - 1]
        x = (time[window] - centre) / scale
        roots = np.roots(np.polyfit(x, wave[window] - level, 3))
        roots = roots[np.isreal(roots)].real
        roots = roots[(roots >= -0.01) & (roots <= 1.01)]
        found.append(centre + scale * roots[np.argmin(np.abs(roots - (guess - centre) / scale))] if roots.size else guess)
    return np.array(found)


def rise_times(time, wave, vdd, start=0.0):
    """Time from 20% to 80% of vdd of each rising edge after start. An edge that falls back or
    ends before it reaches 80% fails."""
    low = edges(time, wave, 0.2 * vdd)
    high = edges(time, wave, 0.8 * vdd)
    low = low[low >= start]
    if low.size == 0:
        raise MeasurementError(f"no rising edge after {start:.4g} s")
    bounds = np.append(low[1:], np.inf)
    rises = []
    for begin, end in zip(low, bounds):
        reached = high[(high > begin) & (high < end)]
        if reached.size == 0:
            raise MeasurementError(f"the edge at {begin:.4g} s does not reach 80% of vdd")
        rises.append(reached[0] - begin)
    return np.array(rises)


def frequency(time, wave, level, cycles=None, start=0.0):
    """Mean frequency from rising edges after start, over the last cycles periods."""
    rise = edges(time, wave, level, rising=True)
    rise = rise[rise >= start]
    if rise.size < 3:
        raise MeasurementError("fewer than three rising edges")
    if cycles is not None:
        if rise.size < cycles + 1:
            raise MeasurementError(f"fewer than {cycles + 1} rising edges")
        rise = rise[-(cycles + 1):]
    return (rise.size - 1) / (rise[-1] - rise[0])


def duty(time, wave, level, start=0.0):
    """Share of each period that wave spends above level, averaged over whole periods."""
    rise = edges(time, wave, level, rising=True)
    fall = edges(time, wave, level, rising=False)
    rise = rise[rise >= start]
    if rise.size < 2:
        raise MeasurementError("fewer than two rising edges")
    highs = []
    for t0, t1 in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > t0) & (fall < t1)]
        if inside.size != 1:
            raise MeasurementError("a period without exactly one falling edge")
        highs.append((inside[0] - t0) / (t1 - t0))
    return float(np.mean(highs))


def phase_errors(reference_edges, feedback_edges):
    """Feedback edge time less the nearest reference edge, for each reference edge.

    Positive when feedback lags the reference."""
    ref = np.asarray(reference_edges, dtype=float)
    fb = np.asarray(feedback_edges, dtype=float)
    if ref.size == 0 or fb.size == 0:
        raise MeasurementError("no edges")
    errors = []
    for t in ref:
        nearest = fb[np.argmin(np.abs(fb - t))]
        errors.append(nearest - t)
    return np.array(errors)


def worst(values):
    """Largest magnitude of a set of values, keeping nothing of its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values")
    return float(np.max(np.abs(values)))


def count_between(edges_of_clock, start, stop):
    """Rising edges of a clock in [start, stop)."""
    e = np.asarray(edges_of_clock, dtype=float)
    if stop <= start:
        raise MeasurementError("stop is not after start")
    return int(np.count_nonzero((e >= start) & (e < stop)))


def rises_between(time, wave, level, start, stop):
    """Rising crossings of level in [start, stop), a window that must lie within the waveform."""
    time, wave = _checked(time, wave)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("window outside the waveform")
    return count_between(edges(time, wave, level), start, stop)


def integral(time, wave, start, stop):
    """Integral of wave over [start, stop], interpolated at the window's ends."""
    time, wave = _checked(time, wave)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError("window outside the waveform")
    inside = (time >= start) & (time <= stop)
    t = np.concatenate(([start], time[inside], [stop]))
    w = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    return float(np.trapezoid(w, t))


def average_power(time, current, vdd, start, stop):
    """Mean supply power over [start, stop] from the current drawn out of the supply."""
    return vdd * integral(time, current, start, stop) / (stop - start)


def last_errors(reference_edges, feedback_edges, cycles=10):
    """Phase errors of the last cycles reference edges that have a feedback edge near them."""
    errors = phase_errors(reference_edges, feedback_edges)
    if errors.size < cycles:
        raise MeasurementError(f"fewer than {cycles} reference edges")
    return errors[-cycles:]


def pump_charge(time, current, start, stop):
    """Charge delivered into the filter between start and stop, from the filter's capacitor currents."""
    return integral(time, current, start, stop)


def drift_per_cycle(clock_edges, start, stop, ratio, reference_period):
    """How far the feedback edge moves against the reference each reference cycle (s), from the
    mean clock period over [start, stop]; positive when the clock is slow, so feedback falls behind."""
    e = np.asarray(clock_edges, dtype=float)
    if not (ratio > 0 and reference_period > 0) or stop <= start:
        raise MeasurementError("ratio and reference period must be positive and stop after start")
    if not np.all(np.isfinite(e)) or np.any(np.diff(e) <= 0):
        raise MeasurementError("clock edges must be finite and rising in time")
    inside = e[(e >= start) & (e <= stop)]
    if inside.size < 6:
        raise MeasurementError(f"{inside.size} clock edges between {start:.4g} and {stop:.4g} s, six or more needed")
    period = np.polyfit(np.arange(inside.size), inside, 1)[0]
    return float(ratio * period - reference_period)


def logic_levels(time, waves, times, vdd):
    """Each wave's logic value at each time, as rows of 0 and 1; a level between 30% and 70% of VDD fails."""
    rows = []
    for wave in waves:
        t, w = _checked(time, wave)
        at = np.asarray(times, dtype=float)
        if at.size == 0 or np.any(at < t[0]) or np.any(at > t[-1]):
            raise MeasurementError("sample time outside the waveform")
        values = np.interp(at, t, w)
        if np.any((values > 0.3 * vdd) & (values < 0.7 * vdd)):
            raise MeasurementError("logic level undecided")
        rows.append((values >= 0.5 * vdd).astype(int))
    return np.array(rows)


def words(time, bits, times, vdd):
    """Unsigned value of a bus (most significant bit first) at each time."""
    if len(bits) == 0:
        raise MeasurementError("no bits")
    levels = logic_levels(time, bits, times, vdd)
    weights = 2 ** np.arange(len(bits) - 1, -1, -1)
    return (weights[:, None] * levels).sum(axis=0)


def count_against_moduli(clock_edges, first_feedback, last_feedback, moduli):
    """Clock rising edges in [first_feedback, last_feedback) less the sum of the moduli sent for
    the divider periods between them."""
    moduli = np.asarray(moduli, dtype=float)
    if moduli.size == 0 or not np.all(np.isfinite(moduli)) or np.any(moduli <= 0):
        raise MeasurementError("moduli must be positive numbers")
    return count_between(clock_edges, first_feedback, last_feedback) - int(moduli.sum())


def divider_miscounts(clocks, moduli):
    """Divider periods whose clock count differs from the modulus sent for them."""
    clocks = np.asarray(clocks)
    moduli = np.asarray(moduli)
    if clocks.size == 0 or clocks.shape != moduli.shape:
        raise MeasurementError(f"{clocks.size} divider periods for {moduli.size} moduli")
    return int(np.count_nonzero(clocks != moduli))


def correction(charge, errors, current, offset, tolerance):
    """Judge one window's pump charge against the phase errors of its comparisons.

    The expected charge is current x sum(error - offset): positive errors (feedback late) need
    positive charge into the filter. 1 when the charge has the expected sign and lies within
    tolerance (a fraction) of the expected value, -1 when its sign is opposite, 0 otherwise."""
    errors = np.asarray(errors, dtype=float)
    values = [charge, current, offset, tolerance]
    if errors.size == 0 or not np.all(np.isfinite(errors)) or not all(np.isfinite(v) for v in values):
        raise MeasurementError("charge, errors, current, offset and tolerance must be finite")
    if current <= 0 or not 0 < tolerance < 1:
        raise MeasurementError("current must be positive and tolerance between 0 and 1")
    expected = current * float(np.sum(errors - offset))
    if expected == 0:
        raise MeasurementError("the window's errors ask for no charge")
    if np.sign(charge) == -np.sign(expected):
        return -1
    return 1 if abs(charge - expected) <= tolerance * abs(expected) else 0


def two_sided_correction(windows, current, offset, tolerance):
    """1 only when the windows hold both a lag and a lead and the charge corrects each;
    -1 when any window's charge has the wrong sign, else 0. windows: (charge, errors) pairs."""
    if len(windows) < 2:
        raise MeasurementError("two or more windows needed")
    judged = []
    sides = set()
    for charge, errors in windows:
        judged.append(correction(charge, errors, current, offset, tolerance))
        sides.add(int(np.sign(np.sum(np.asarray(errors, dtype=float) - offset))))
    if -1 in judged:
        return -1
    return 1 if all(j == 1 for j in judged) and sides == {-1, 1} else 0


def step_error_pct(measured, predicted, step):
    """Largest difference of two error trajectories, cycle by cycle, as a percentage of the step."""
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.ndim != 1 or measured.size < 2 or measured.shape != predicted.shape:
        raise MeasurementError(f"trajectories of {measured.size} and {predicted.size} cycles")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted)) and np.isfinite(step)) or step == 0:
        raise MeasurementError("trajectories and step must be finite and the step not zero")
    return float(100 * np.max(np.abs(measured - predicted)) / abs(step))


def edge_times(values, name, count):
    """The times name_1 to name_count from a run's printed values, which must rise."""
    try:
        times = np.array([values[f"{name}_{k}"] for k in range(1, count + 1)], dtype=float)
    except KeyError as missing:
        raise MeasurementError(f"no edge {missing.args[0]}") from None
    if not np.all(np.isfinite(times)) or np.any(times <= 0) or np.any(np.diff(times) <= 0):
        raise MeasurementError(f"the edges of {name} do not advance in time")
    return times


def quadrature_errors(i, q, ib, qb):
    """Mean error of the spacings I to Q, Q to IB, IB to QB and QB to the next I against a
    quarter of each cycle's period, from the rising edges of the four phases.

    Each I edge but the last starts a cycle, whose phases must follow it in that order and
    close on the next I edge; a phase edge that is missing, out of order or more than half a
    period after the one before it fails."""
    phases = [np.asarray(edges, dtype=float) for edges in (i, q, ib, qb)]
    if phases[0].size < 2:
        raise MeasurementError("fewer than two I edges")
    errors = []
    for start, end in zip(phases[0][:-1], phases[0][1:]):
        period = end - start
        chain = [start]
        for edges in phases[1:]:
            later = edges[edges > chain[-1]]
            if later.size == 0 or later[0] >= end:
                raise MeasurementError(f"a cycle from {start:.6g} s lacks a phase edge before the next I")
            chain.append(later[0])
        chain.append(end)
        spacings = np.diff(chain)
        if np.any(spacings > period / 2):
            raise MeasurementError(f"a phase more than half a period after the one before it, cycle from {start:.6g} s")
        errors.append(spacings - period / 4)
    return np.mean(errors, axis=0)


def duty_from_edges(rises, falls):
    """Mean share of each period between two rising edges that lies before the one falling edge
    between them."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.size < 2:
        raise MeasurementError("fewer than two rising edges")
    highs = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise MeasurementError(f"{inside.size} falling edges in the period from {start:.6g} s")
        highs.append((inside[0] - start) / (end - start))
    return float(np.mean(highs))


def extreme(records, key, pick):
    """The value of key that pick (min or max) chooses over records, and its record."""
    if not records:
        raise MeasurementError("no records")
    values = [record[key] for record in records]
    if not all(np.isfinite(v) for v in values):
        raise MeasurementError(f"a value of {key} is not finite")
    chosen = pick(range(len(values)), key=lambda k: values[k])
    return values[chosen], records[chosen]
