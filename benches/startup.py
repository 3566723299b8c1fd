from collections import OrderedDict

from benches import blocks, measure, spice, vco
from benches.spice import SimulationError

DECK = "startup"
SEEDS = range(1, 9)
SIGMA = 10e-3
CHANNEL = 9.6
# en rises through the driver at RELEASE; with en tied high the supply ramps from zero over RAMP
RELEASE = 0.2e-9
RAMP = 1e-9
# Each run lasts RUN after en rises or the ramp ends, and its last WINDOW is judged. A ring that
# the watchdog sends back to rest runs again about 1.1 ns after the ramp ends at ss.
RUN = 2.2e-9
WINDOW = 0.8e-9
LEAST_RISES = 3
# a run that stalls at the first step is run again at the second
STEPS = ("3p", "1p")
MODES = (("enable", 0), ("ramp", 1))


def running(time, ck, vdd, stop):
    """Whether ck runs over the last WINDOW before stop, and its rises there. A running ck swings
    over half the supply and rises at least LEAST_RISES times."""
    if vdd <= 0:
        raise measure.MeasurementError("supply must be positive")
    time, ck = measure._checked(time, ck)
    rises = measure.rises_between(time, ck, vdd / 2, stop - WINDOW, stop)
    inside = (time >= stop - WINDOW) & (time <= stop)
    swing = float(ck[inside].max() - ck[inside].min())
    return rises >= LEAST_RISES and swing >= vdd / 2, rises


def seed_run(corner, case, point, mode, seed):
    label, ramp = mode
    name = f"startup_{case}_{label}_seed{seed}"
    stop = (RAMP if ramp else RELEASE) + RUN
    params = {
        "band": point["band"],
        "vctrl": f"{point['vctrl']:.6f}",
        "sigvt": SIGMA,
        "supply_ramp": ramp,
        "ramp": f"{RAMP:.4g}",
        "release": f"{RELEASE:.4g}",
        "stop": f"{stop:.4g}",
        "window": f"{WINDOW:.4g}",
    }
    for step in STEPS:
        try:
            values = spice.run_deck(corner, name, DECK, params=dict(params, step=step), measures=["rest_highest"], seed=seed)
            break
        except SimulationError as exc:
            if "timestep too small" not in str(exc).lower() or step == STEPS[-1]:
                raise
            print(f"# {name}: stalled at a {step} step, run again at {STEPS[-1]}")
    raw = spice.read_raw(corner.folder / name / "ck.raw")
    if "v(ck)" not in raw:
        raise SimulationError(f"{name}: v(ck) missing from the raw file")
    try:
        runs, rises = running(raw["time"], raw["v(ck)"], corner.vdd, stop)
    except measure.MeasurementError as exc:
        raise SimulationError(f"{name}: {exc}") from None
    return {"case": case, "mode": label, "seed": seed, "running": runs, "rises": rises,
            "restarted": values["rest_highest"] > 0}


def points(corner):
    """Band 0 at the top of the control window, and the channel's tuning point."""
    top = {"band": 0, "vctrl": vco.window(corner)[1]}
    tuned = blocks.tuning_point(corner, blocks.MidWindow(corner), CHANNEL)
    return {"top": top, "2p4": {"band": tuned["band"], "vctrl": tuned["vctrl"]}}


def figures(corner):
    found = points(corner)
    jobs = [
        (seed_run, (corner, case, point, mode, seed))
        for case, point in found.items()
        for mode in MODES
        for seed in SEEDS
    ]
    records = spice.run_many(jobs)
    print(f"# schematic, the oscillator from rest into the divider and its loads under {SIGMA * 1e3:.0f} mV"
          f" threshold mismatch on every device, seeds {SEEDS[0]} to {SEEDS[-1]}; en through an inverter of a"
          f" kit INVx13's size at {RELEASE * 1e9:.1f} ns, or tied high through a {RAMP * 1e9:.0f} ns supply ramp")
    for record in records:
        print(f"# {record['case']} {record['mode']} seed {record['seed']}: {record['rises']} ck rises in the last"
              f" {WINDOW * 1e9:.1f} ns, {'running' if record['running'] else 'stopped'}"
              f"{', after a watchdog rest' if record['restarted'] else ''}")
    out = OrderedDict()
    out["stopped_seeds"] = sum(not r["running"] for r in records)
    for case in found:
        for label, _ in MODES:
            out[f"stopped_{label}_{case}"] = sum(not r["running"] for r in records if r["case"] == case and r["mode"] == label)
    out["restarts"] = sum(r["restarted"] for r in records)
    out["band_2p4"] = found["2p4"]["band"]
    out["vctrl_2p4_v"] = found["2p4"]["vctrl"]
    out["vctrl_top_v"] = found["top"]["vctrl"]
    out["seeds"] = len(SEEDS)
    return out
