import numpy as np

from model import loop

BOLTZMANN = 1.380649e-23
POINTS = 4000
SOURCES = ["vco", "charge_pump", "filter_resistor", "reference", "dtc"]


def edge_psd(jitter, flicker, p, frequency):
    """Timing PSD (s^2/Hz) of an edge sampled once a reference cycle: white jitter spread
    over the Nyquist band, and a slow delay noise flicker / f."""
    return jitter**2 / (p.f_ref / 2) + flicker / frequency


def resistor_to_vctrl(p, frequency):
    """vctrl per volt of noise in series with R: C2 against R and C1 in series, the pump open."""
    s = 2j * np.pi * frequency
    return (1 / (s * p.c2)) / (p.r + 1 / (s * p.c1) + 1 / (s * p.c2))


def output_psd(p, sources, frequency):
    """Timing PSD (s^2/Hz) at the I output of each source, shaped by the closed loop.

    The loop gain G is the model's open_loop_gain, in time units, so an edge time at the
    phase detector reaches the output through G / (1 + G) and the oscillator's own timing
    noise through 1 / (1 + G). A voltage v at vctrl moves the output edges by k_f v / s.

    The oscillator's timing noise is vco_white / f^2 + vco_flicker / f^3, where vco_flicker
    already sums the flicker of each ring device, weighted by its impulse sensitivity, in
    power. The pump's current noise is pump_white + pump_flicker / f averaged over the
    reference cycle, with its flicker weighted by the square of the share of the cycle in
    which it flows. The sources are independent and add in power."""
    frequency = np.asarray(frequency, dtype=float)
    gain = loop.open_loop_gain(p, frequency)
    s = 2j * np.pi * frequency
    to_input = np.abs(gain / (1 + gain)) ** 2
    from_vco = np.abs(1 / (1 + gain)) ** 2
    from_vctrl = np.abs(p.k_f / s / (1 + gain)) ** 2

    pump_current = sources.pump_white + sources.pump_flicker / frequency
    resistor_voltage = 4 * BOLTZMANN * sources.temperature_k * p.r
    return {
        "vco": (sources.vco_white / frequency**2 + sources.vco_flicker / frequency**3) * from_vco,
        "charge_pump": pump_current / (p.icp * p.f_ref) ** 2 * to_input,
        "filter_resistor": resistor_voltage * np.abs(resistor_to_vctrl(p, frequency)) ** 2 * from_vctrl,
        "reference": edge_psd(sources.reference_jitter, sources.reference_flicker, p, frequency) * to_input,
        "dtc": edge_psd(sources.dtc_jitter, sources.dtc_flicker, p, frequency) * to_input,
    }


def jitter_by_source(p, sources, f_low=1e4, f_high=1e8):
    """rms jitter (s) at the I output of each source over f_low to f_high, and their total.

    An estimate from .noise and ISF sensitivities with BSIM-CMG default noise parameters."""
    if not (0 < f_low < f_high):
        raise ValueError(f"band {f_low} to {f_high} Hz is empty")
    if f_high > p.f_ref / 2:
        raise ValueError(f"band reaches {f_high} Hz, past half the reference {p.f_ref / 2} Hz")
    frequency = np.geomspace(f_low, f_high, POINTS)
    jitter = {}
    for name, psd in output_psd(p, sources, frequency).items():
        if not np.all(np.isfinite(psd)) or np.any(psd < 0):
            raise ValueError(f"{name}: noise density is not finite and positive")
        jitter[name] = float(np.sqrt(np.trapezoid(psd, frequency)))
    jitter["total"] = float(np.sqrt(sum(value**2 for value in jitter.values())))
    return jitter


def phase_noise_dbc(p, sources, frequency):
    """Single-sideband phase noise (dBc/Hz) at the I output by source and in total."""
    psd = output_psd(p, sources, frequency)
    psd["total"] = sum(psd.values())
    omega = 2 * np.pi * p.f_out
    with np.errstate(divide="ignore"):
        return {name: 10 * np.log10(omega**2 * value / 2) for name, value in psd.items()}
