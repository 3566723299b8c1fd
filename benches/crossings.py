import math
import os
import re
import sys
from pathlib import Path

from benches import spice

# each crossing is a locked corner with some of its conditions moved to the far end of the
# specification's range: 0 to 105 C, 0.7 V +-5%, passives +-20%
CROSSINGS = {
    "ss_cold": ("ss", {"temp": 0}),
    "ff_hot_low_supply": ("ff", {"temp": 105, "vdd": 0.665}),
    "ss_passives_low": ("ss", {"rscale": 0.8, "cscale": 0.8}),
    "ff_passives_high": ("ff", {"rscale": 1.2, "cscale": 1.2}),
}
CONDITIONS = {
    "temp": (0.0, 105.0),
    "vdd": (0.665, 0.735),
    "rscale": (0.8, 1.2),
    "cscale": (0.8, 1.2),
}


def settings(name):
    """Base corner and the conditions moved from it, checked against the specification's ranges."""
    if name not in CROSSINGS:
        raise ValueError(f"no crossing named {name}")
    base, moved = CROSSINGS[name]
    for key, value in moved.items():
        low, high = CONDITIONS[key]
        if not low <= value <= high:
            raise ValueError(f"{name}: {key} {value} outside {low} to {high}")
    return base, dict(moved)


def replace_once(text, pattern, line):
    lines = text.splitlines()
    found = [i for i, old in enumerate(lines) if re.match(pattern, old.strip(), re.I)]
    if len(found) != 1:
        raise spice.SimulationError(f"header holds {len(found)} lines matching {pattern}, not one")
    lines[found[0]] = line
    return "\n".join(lines) + "\n"


def crossing_header(text, name, moved):
    """The locked corner's header with the moved conditions written over it."""
    text = replace_once(text, r"^\*\s*\S+$", f"* {name}")
    for key, value in moved.items():
        if key == "temp":
            text = replace_once(text, r"^\.temp\s", f".temp {value}")
        else:
            text = replace_once(text, rf"^\.param\s+{key}\s*=", f".param {key}={value}")
    return text


def corner(name, folder=None, cwire=None):
    """A spice.Corner at a crossing, with its own header, that any block bench can run at."""
    base, moved = settings(name)
    folder = Path(folder or spice.ROOT / "build" / "crossings" / name).resolve()
    locked = spice.local_corner(base, folder=folder, cwire=cwire)
    locked.header.write_text(crossing_header(locked.header.read_text(), name, moved))
    locked.name = name
    locked.temp = moved.get("temp", locked.temp)
    locked.vdd = moved.get("vdd", locked.vdd)
    locked.rscale = moved.get("rscale", locked.rscale)
    locked.cscale = moved.get("cscale", locked.cscale)
    return locked


def pump_figures(c):
    from benches import pump

    pulse = pump.reset_pulse(c)
    currents = pump.trim_currents(c, c.vdd / 2)
    return {
        "reset_pulse_ps": pulse * 1e12,
        "icp_code0_ua": currents[0] * 1e6,
        "icp_code7_ua": currents[7] * 1e6,
    }


def vco_figures(c):
    from benches import vco

    low, high = 0.2, c.vdd - 0.2
    return {
        "fout_low_ghz": vco.frequency(c, vco.BANDS - 1, low)[0] / 2e9,
        "fout_high_ghz": vco.frequency(c, 0, high)[0] / 2e9,
    }


def dtc_figures(c):
    from benches import blocks

    delay = {code: blocks.dtc_run_static(c, code, blocks.dtc_static_stop(code))[1]["delay"] for code in (0, blocks.DTC_FULL_CODE)}
    return {"range_ps": (delay[blocks.DTC_FULL_CODE] - delay[0]) * 1e12}


def startup_figures(c):
    from benches import startup

    found = startup.figures(c)
    return {"stopped_seeds": found["stopped_seeds"], "restarts": found["restarts"]}


BLOCKS = {"pump": pump_figures, "vco": vco_figures, "dtc": dtc_figures, "startup": startup_figures}
# the specification's rows and the reset pulse's design range, as (lowest, highest)
LIMITS = {
    "pump.reset_pulse_ps": (40, 60),
    "vco.fout_low_ghz": (None, 1.6),
    "vco.fout_high_ghz": (2.4, None),
    "dtc.range_ps": (700, None),
    "startup.stopped_seeds": (None, 0),
}


def misses(figures):
    """Names of the figures outside their limits; a figure that is not finite is a miss too."""
    missed = []
    for name, value in figures.items():
        low, high = LIMITS.get(name, (None, None))
        if not math.isfinite(value) or (low is not None and value < low) or (high is not None and value > high):
            missed.append(name)
    return missed


def main(argv):
    blocks = argv or list(BLOCKS)
    unknown = [b for b in blocks if b not in BLOCKS]
    if unknown:
        print(f"no crossing check for {', '.join(unknown)}", file=sys.stderr)
        return 2
    failed = False
    runs = os.environ.get("DAEDAL_RUN_DIR")
    for name in CROSSINGS:
        c = corner(name, folder=Path(runs) / name if runs else None)
        for block in blocks:
            try:
                figures = BLOCKS[block](c)
            except (spice.SimulationError, ValueError) as exc:
                print(f"{name} {block} failed: {exc}")
                failed = True
                continue
            figures = {f"{block}.{key}": value for key, value in figures.items()}
            for key, value in figures.items():
                print(f"{name} {key} = {value:.6g}", flush=True)
            for key in misses(figures):
                print(f"{name} {key} missed")
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
