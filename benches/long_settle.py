import sys
from pathlib import Path

from benches import loop, spice

CYCLES = 120
CORNERS = ("tt", "ss")
ROOT = Path(__file__).resolve().parents[1]


def long_run(name):
    """The settling run over CYCLES reference cycles at one corner, past the undershoot, with
    its step error against the model over the whole run."""
    corner = spice.local_corner(name, folder=ROOT / "build" / "long_settle" / name)
    preset = loop.presets(corner)
    settle = loop.settling_run(corner, preset, CYCLES)
    loop.write_settle_record(corner.folder, settle, name)
    errors = settle["errors_ps"]
    return {
        "start_error_ps": settle["start_error_ps"],
        "phase_error_ps": settle["phase_error_ps"],
        "step_error_pct": settle["step_error_pct"],
        "undershoot_ps": float(min(errors)),
        "undershoot_cycle": int(errors.argmin()),
        "model_undershoot_ps": float(min(settle["model_errors_ps"])),
        "model_undershoot_cycle": int(settle["model_errors_ps"].argmin()),
        "pump_offset_ps": preset.pump_offset * 1e12,
        "fb_rise_ps": settle["fb_rise_ps"],
        "analysis_s": settle["cpu_s"],
    }


def main(argv):
    names = argv or list(CORNERS)
    results = spice.run_many([(long_run, (name,)) for name in names], workers=len(names))
    print(f"# settling run over {CYCLES} reference cycles, schematic; step_error_pct against the model"
          " from the same start over the whole run")
    for name, result in zip(names, results):
        for key, value in result.items():
            print(f"{name} {key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
