import json
import math
from pathlib import Path

from model.plant import PlantParameters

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
    p = parameters
    return p.v_mid + (target_hz / p.band_frequency[band] - 1) / p.band_k_f[band]


def covering_bands(parameters, target_hz, half_window=HALF_WINDOW_V):
    """Bands whose control voltage for the target lies within the logic's window."""
    return [
        band
        for band in range(32)
        if abs(vctrl_for(parameters, band, target_hz) - parameters.v_mid) <= half_window
    ]


def nearest_band(parameters, target_hz):
    return min(range(32), key=lambda band: abs(parameters.band_frequency[band] - target_hz))


def icp_code(k_f, c0=ICP_C0, k0=ICP_K0, step=ICP_STEP):
    """code = clamp(round(c0 + log_step(k0 / k_f))), rounding half up."""
    return min(7, max(0, math.floor(c0 + math.log(k0 / k_f) / math.log(step) + 0.5)))
