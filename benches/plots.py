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
    top.plot(reference[:count], errors[:count], ".-", color="tab:blue", markersize=3)
    top.axhspan(-20, 20, color="0.9")
    top.set_ylabel("fb - ref (ps)")
    top.grid(alpha=0.4)
    bottom.plot(np.asarray(result["time"]) * 1e9, np.asarray(result["vctrl"]) * 1e3, color="tab:red", linewidth=0.8)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.4)
    top.set_title(f"settling run at 9.6, {corner_name}: PFD, CP, filter, DTC on transistors", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def from_raw(path, vdd=0.7):
    """The settling run's errors and vctrl, read back from its raw file."""
    raw = spice.read_raw(path)
    keep = np.concatenate(([True], np.diff(raw["time"]) > 0))
    raw = {key: value[keep] for key, value in raw.items()}
    reference = loop.edges_of(raw, "v(ref)", vdd)
    errors = loop.measure.phase_errors(reference, loop.edges_of(raw, "v(fb)", vdd))
    return {"reference": reference, "errors_ps": errors * 1e12, "time": raw["time"], "vctrl": raw["v(vctrl)"]}


def main(argv):
    """Plot the lock transient at tt: from a fresh settling run, or from a settling run's raw file."""
    target = spice.ROOT / "doc" / "lock_transient.png"
    if argv:
        result = from_raw(argv[0])
    else:
        corner = spice.local_corner("tt", folder=spice.ROOT / "build" / "plots" / "tt")
        result = loop.settling_run(corner, loop.presets(corner))
    plot_lock(result, target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
