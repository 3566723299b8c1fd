import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import blocks, model, noise, spice
from model import noise as noise_model

LABELS = {
    "vco": "ring oscillator",
    "charge_pump": "charge pump",
    "filter_resistor": "filter resistor",
    "reference": "reference path",
    "dtc": "DTC, slowest code",
    "total": "total",
}


def loop_and_sources(corner):
    """The loop on channel 9.6 and its noise sources, all simulated at this corner as the
    model bench does it."""
    filter_values = blocks.fit_filter(blocks.FILTER_FREQUENCIES, blocks.filter_admittance(corner))
    dtc_values = blocks.dtc_steps(corner)
    found = blocks.channel(corner, blocks.MidWindow(corner), model.JITTER_CHANNEL)
    mmd_delay = blocks.mmd_delay(corner, model.JITTER_CHANNEL * model.REFERENCE_HZ)
    p = model.loop_parameters(found, filter_values, dtc_values, mmd_delay)
    return p, noise.sources(corner, found["band"], found["vctrl"], found["icp_code"]), found


def read_noise_record(path):
    """The loop and noise sources that the model bench wrote for its jitter channel."""
    import json

    from model.parameters import LoopParameters

    try:
        record = json.loads(open(path).read())
        p = LoopParameters(**record["loop"])
        sources = noise.NoiseSources(corner=record["corner"], **record["sources"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"{path}: not a noise record ({error})")
    return p, sources, record["corner"]


def plot(p, sources, path, corner_name, run=None):
    frequency = np.geomspace(1e4, 1e8, 400)
    levels = noise_model.phase_noise_dbc(p, sources, frequency)
    jitter = noise_model.jitter_by_source(p, sources)
    figure, axes = plt.subplots(figsize=(5.6, 3.8))
    for name, level in levels.items():
        style = {"color": "black", "linewidth": 1.6} if name == "total" else {"linewidth": 1.0}
        axes.semilogx(frequency, level, label=f"{LABELS[name]}, {jitter[name] * 1e12:.2f} ps", **style)
    axes.set_xlabel("offset from 2.4 GHz (Hz)")
    axes.set_ylabel("phase noise at I (dBc/Hz)")
    top = np.ceil(max(np.max(level) for level in levels.values()) / 10) * 10
    axes.set_ylim(top - 90, top)
    axes.grid(alpha=0.4, which="both")
    axes.legend(fontsize=7, loc="lower left", title="rms jitter, 10 kHz to 100 MHz", title_fontsize=7)
    title = (f"channel 9.6 at {corner_name}: estimate from .noise and ISF sensitivities,\n"
             "BSIM-CMG default noise parameters (the model cards carry none), schematic")
    if run:
        title += f"\n{run}"
    axes.set_title(title, fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    return jitter


def main(argv):
    """Draw doc/phase_noise.png from a model bench record (a run folder's noise_record.json and
    the run's name), or from fresh simulations at one corner (tt unless named)."""
    target = spice.ROOT / "doc" / "phase_noise.png"
    if argv and argv[0].endswith(".json"):
        p, sources, name = read_noise_record(argv[0])
        jitter = plot(p, sources, target, name, " ".join(argv[1:]) or None)
        for source, value in jitter.items():
            print(f"jitter_{source}_ps = {value * 1e12:.4g}")
        return 0
    name = argv[0] if argv else "tt"
    folder = os.environ.get("DAEDAL_RUN_DIR") or spice.ROOT / "build" / "noise_plot" / name
    corner = spice.local_corner(name, folder=folder)
    p, sources, found = loop_and_sources(corner)
    print(f"# channel 9.6 at {name}: band {found['band']}, vctrl {found['vctrl']:.4f} V, k_f {found['k_f']:.4f} per V,"
          f" I_cp code {found['icp_code']} at {found['icp'] * 1e6:.2f} uA")
    jitter = plot(p, sources, target, name)
    for source, value in jitter.items():
        print(f"jitter_{source}_ps = {value * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
