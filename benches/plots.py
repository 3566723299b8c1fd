import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import loop, spice


def plot_lock(result, path, corner_name="tt"):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.2, 4.2), sharex=True)
    reference = np.asarray(result["reference"]) * 1e9
    errors = np.asarray(result["errors_ps"])
    count = min(reference.size, errors.size)
    top.axhspan(-20, 20, color="0.9")
    top.plot(reference[:count], errors[:count], "o", color="tab:blue", markersize=2.5, label="transistor PFD, CP, DTC")
    if "model_errors_ps" in result:
        model = np.asarray(result["model_errors_ps"])
        top.plot(reference[: model.size], model, "-", color="black", linewidth=0.9, label="model, same start")
    top.set_ylabel("fb - ref (ps)")
    top.grid(alpha=0.4)
    top.legend(fontsize=7, loc="upper right")
    bottom.plot(np.asarray(result["time"]) * 1e9, np.asarray(result["vctrl"]) * 1e3, color="tab:red", linewidth=0.6)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.4)
    title = f"settling run at 9.6, {corner_name}, {loop.STEP_PS:.0f} ps reference step"
    if "step_error_pct" in result:
        title += f", model within {result['step_error_pct']:.1f}% of it"
    top.set_title(title, fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv):
    """Plot the lock transient from a fresh settling run at one corner (tt unless named)."""
    name = argv[0] if argv else "tt"
    target = spice.ROOT / "doc" / "lock_transient.png"
    corner = spice.local_corner(name, folder=spice.ROOT / "build" / "plots" / name)
    plot_lock(loop.settling_run(corner, loop.presets(corner)), target, name)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
