import sys
import time

from benches import loop, measure, spice


def full_run(corner, preset, cycles=loop.SETTLING_CYCLES):
    """The whole loop on transistors from the settling run's start: a phase lag with the slow
    modes cancelled by the preset filter voltages, run for the same number of reference cycles."""
    period = 1 / loop.REFERENCE_HZ
    lag = loop.SETTLING_START_PS * 1e-12
    nominal, _ = loop.first_feedback(corner, preset, loop.transistor_deck, "full_nominal", "loop.raw", 13e-9, 1)
    wanted = loop.fast_start(lag, preset.k_f, preset.icp, corner)
    vctrl_offset, integ_offset = loop.free_filter(wanted, nominal[0], corner)
    vctrl, integ = preset.vctrl + vctrl_offset, preset.vctrl + integ_offset
    fb, ref_delay = loop.first_feedback(
        corner, preset, loop.transistor_deck, "full_start", "loop.raw", 13e-9, 1, vctrl=vctrl, integ=integ
    )
    reference_first = fb[0] - lag - ref_delay
    stop = reference_first + cycles * period + 0.4e-9
    folder = corner.folder / "full"
    started = time.time()
    raw = loop.simulate_raw(
        corner, "full",
        lambda step: loop.transistor_deck(
            corner, preset, folder, reference_first, reference_first - 1e-9, stop,
            vctrl=vctrl, integ=integ, step=step,
        ),
        "loop.raw",
    )
    minutes = (time.time() - started) / 60
    ref = loop.edges_of(raw, "v(ref)", corner.vdd)
    ref = ref[ref >= reference_first]
    errors = measure.phase_errors(ref, loop.edges_of(raw, "v(fb)", corner.vdd))
    return {
        "simulated_ns": stop * 1e9,
        "wall_minutes": minutes,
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
