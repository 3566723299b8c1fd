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


def count_error(clock_edges, reference_edges, ratio, cycles=10):
    """Clock edges over the last cycles reference periods, less cycles times the ratio."""
    ref = np.asarray(reference_edges, dtype=float)
    if ref.size < cycles + 1:
        raise MeasurementError(f"fewer than {cycles + 1} reference edges")
    counted = count_between(clock_edges, ref[-cycles - 1], ref[-1])
    return counted - cycles * ratio


def pump_charge(time, current, start, stop):
    """Charge delivered into the filter between start and stop, from the filter's capacitor currents."""
    return integral(time, current, start, stop)


def correction_sign(charge, offset, resolution):
    """1 when the charge moves the control voltage so as to cancel a feedback lag of offset, -1 when it
    adds to it, 0 when it is below resolution. A positive offset means feedback lags the reference, which
    needs a higher frequency, so positive charge into the filter."""
    if resolution <= 0 or offset == 0:
        raise MeasurementError("resolution must be positive and offset not zero")
    if not (np.isfinite(charge) and np.isfinite(offset)):
        raise MeasurementError("charge or offset is not finite")
    if abs(charge) < resolution:
        return 0
    return 1 if np.sign(charge) == np.sign(offset) else -1
