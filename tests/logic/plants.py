import json
import math
from pathlib import Path

from model.plant import PlantParameters, TuningCurve

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

# reset values of the registers that the reference answers below depend on, pump.trim_code's
# relation with an integer c0: k0 = 0.730 x 1.155^0.5 per V in 12 fractional bits
ICP_C0 = 3
ICP_K0 = 3213 / 4096
ICP_STEP = 1.155
HALF_WINDOW_V = 0.130


class PlantError(ValueError):
    pass


def load(corner):
    path = CASES / f"logic_plant_{corner}.json"
    if not path.is_file():
        raise PlantError(f"{path}: no such plant")
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise PlantError(f"{path}: {exc}") from exc
    for key in ("about", "corner"):
        values.pop(key, None)
    try:
        return PlantParameters(**values)
    except (TypeError, ValueError) as exc:
        raise PlantError(f"{path}: {exc}") from exc


def split_ratio(ratio):
    """n_int and the 16-bit fraction of a ratio, the fraction rounded to the nearest step."""
    steps = round(ratio * 65536)
    return steps >> 16, steps & 0xFFFF


def vctrl_for(parameters, band, target_hz):
    """The vctrl at which the band runs at target_hz, or None where it never does."""
    return TuningCurve(parameters, band).vctrl(target_hz)


def local_k_f(parameters, band, target_hz):
    """d ln f / d vctrl (1/V) at the band's lock point for target_hz."""
    curve = TuningCurve(parameters, band)
    return curve.k_f(curve.vctrl(target_hz))


def covering_bands(parameters, target_hz, half_window=HALF_WINDOW_V):
    """Bands whose control voltage for the target lies within the logic's window."""
    found = []
    for band in range(32):
        vctrl = vctrl_for(parameters, band, target_hz)
        if vctrl is not None and abs(vctrl - parameters.v_mid) <= half_window:
            found.append(band)
    return found


def nearest_band(parameters, target_hz):
    return min(range(32), key=lambda band: abs(parameters.band_frequency[band] - target_hz))


def icp_code(k_f, c0=ICP_C0, k0=ICP_K0, step=ICP_STEP):
    """code = clamp(round(c0 + log_step(k0 / k_f))), rounding half up."""
    return min(7, max(0, math.floor(c0 + math.log(k0 / k_f) / math.log(step) + 0.5)))


def search_pair(parameters, target_hz):
    """The band nearer the target at mid-window and the other band of the pair that brackets
    it, as the logic's search and neighbour count find them (None for an end band)."""
    bands = parameters.band_frequency
    faster = [band for band in range(32) if bands[band] > target_hz]
    if not faster:
        return 0, None
    if len(faster) == 32:
        return 31, None
    pair = (faster[-1], faster[-1] + 1)
    nearer = min(pair, key=lambda band: abs(bands[band] - target_hz))
    return nearer, pair[0] if nearer == pair[1] else pair[1]


# On the measured curves the band nearer a channel at mid-window also has the nearer lock point,
# within a few mV, so no channel turns to its second band at any fixed half window. A cold start
# takes that path when the half window is 0 mV until the sequencer turns to the second band and
# is written back to its reset value of 130 mV then.
FALLBACK_WRITES = [["half_window", 0]]
FALLBACK_SECOND_BAND_WRITES = [["half_window", 130]]


def fallback_ratio(parameters, near_ratio):
    """A channel midway, in frequency, between the band that near_ratio takes and the other band
    of its pair, so that either band reaches it about half a band step from mid-window."""
    band, other = search_pair(parameters, near_ratio * parameters.f_ref)
    if other is None:
        raise PlantError(f"channel {near_ratio} has no second band")
    middle = math.sqrt(parameters.band_frequency[band] * parameters.band_frequency[other])
    return round(middle / parameters.f_ref * 65536) / 65536
