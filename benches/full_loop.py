import sys
import time

from benches import loop, measure, spice


def full_run(corner, preset, cycles=loop.SETTLING_CYCLES):
    """The whole loop on transistors with the settling run's plain step: the filter at the vctrl
    that the held runs find for this deck, and only the reference moved by STEP_PS."""
    vctrl, feedback, reference_delay, _, _ = loop.locked_start(corner, preset)
    first = feedback - preset.pump_offset - loop.STEP_PS * 1e-12 - reference_delay
    edges = loop.reference_edges(first, cycles + 1)
    stop = edges[-1] + 0.3 * loop.PERIOD
    folder = corner.folder / "full"
    started = time.time()
    raw, seconds = loop.simulate_raw(
        corner, "full",
        lambda step: loop.transistor_deck(corner, preset, folder, edges, first - 1e-9, stop, vctrl, step=step),
    )
    minutes = (time.time() - started) / 60
    ref = loop.edges_of(raw, "v(ref)", corner.vdd)
    ref = ref[ref >= first][:cycles]
    errors = measure.phase_errors(ref, loop.edges_of(raw, "v(fb)", corner.vdd))
    return {
        "simulated_ns": stop * 1e9,
        "wall_minutes": minutes,
        "analysis_minutes": seconds / 60,
        "start_error_ps": abs(errors[0]) * 1e12,
        "phase_error_ps": measure.worst(errors[-10:]) * 1e12,
    }


def main(argv):
    corner = spice.local_corner(argv[0] if argv else "tt")
    preset = loop.presets(corner)
    for name, value in full_run(corner, preset).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
