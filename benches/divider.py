from collections import OrderedDict

from benches import blocks, measure, spice
from benches.spice import SimulationError

DECK = "divider"
SEEDS = range(1, 9)
SIGMA = 10e-3
PHASES = ("i", "q", "ib", "qb")
CYCLES = 2
# channel and the suffix of its figures
CHANNELS = ((9.6, ""), (6.4, "_1p6"))
# The tuning point comes from the oscillator without mismatch and with light loads. A seed's own
# offsets in the ring move I by up to about 2%, so a seed that lands more than the tolerance off
# the channel runs once more with vctrl moved by the local k_f, and must then land within it.
FREQUENCY_TOLERANCE = 0.01


def seed_figures(values, count=CYCLES + 1):
    """Spacing errors, duties and frequency at the PHY pins from one run's edge times."""
    rises = {p: measure.edge_times(values, f"phy_{p}_rise", count) for p in PHASES}
    falls = {p: measure.edge_times(values, f"phy_{p}_fall", count) for p in PHASES}
    errors = measure.quadrature_errors(*(rises[p] for p in PHASES))
    duty = {p: 100 * measure.duty_from_edges(rises[p], falls[p]) for p in PHASES}
    return {
        "spacing_errors_ps": [1e12 * e for e in errors],
        "iq_error_ps": 1e12 * measure.worst(errors),
        "duty_pct": duty,
        "duty_min_pct": min(duty.values()),
        "duty_max_pct": max(duty.values()),
        "frequency_hz": (count - 1) / (rises["i"][-1] - rises["i"][0]),
    }


def seed_run(corner, point, suffix, seed):
    target = point["ratio"] * blocks.REFERENCE_HZ
    name = f"divider{suffix or '_2p4'}_seed{seed}"

    def run(label, vctrl):
        params = {
            "band": point["band"],
            "vctrl": f"{vctrl:.6f}",
            "sigvt": SIGMA,
            "period": f"{1 / target:.6e}",
            "cycles": CYCLES,
        }
        values = spice.run_deck(corner, label, DECK, params=params, seed=seed)
        try:
            return seed_figures(values)
        except measure.MeasurementError as exc:
            raise SimulationError(f"{label}: {exc}") from None

    vctrl = point["vctrl"]
    found = run(name, vctrl)
    offset = found["frequency_hz"] / target - 1
    retuned = abs(offset) > FREQUENCY_TOLERANCE
    if retuned:
        vctrl -= offset / point["k_f"]
        name += "_retuned"
        found = run(name, vctrl)
        if abs(found["frequency_hz"] / target - 1) > FREQUENCY_TOLERANCE:
            raise SimulationError(f"{name}: I at {found['frequency_hz'] / 1e9:.4f} GHz against {target / 1e9:.4f}")
    return dict(found, seed=seed, vctrl=vctrl, retuned=retuned)


def log_seed(ratio, record):
    spacings = " ".join(f"{label} {e:+.3f}" for label, e in zip(("I-Q", "Q-IB", "IB-QB", "QB-I"), record["spacing_errors_ps"]))
    duties = " ".join(f"{p.upper()} {record['duty_pct'][p]:.3f}" for p in PHASES)
    print(f"# {ratio * blocks.REFERENCE_HZ / 1e9:.1f} GHz seed {record['seed']}: spacing errors {spacings} ps;"
          f" duty {duties} %; I at {record['frequency_hz'] / 1e9:.5f} GHz with vctrl {record['vctrl']:.4f} V"
          f"{', retuned' if record['retuned'] else ''}")


def channels(corner):
    """Both channels with the wire loads at their estimate; with them doubled, the 2.4 GHz channel
    that the rows judge, which spares a quarter of the bench."""
    return CHANNELS if spice.nominal_wires(corner) else CHANNELS[:1]


def figures(corner):
    mid_window = blocks.MidWindow(corner)
    chosen = channels(corner)
    points = [blocks.tuning_point(corner, mid_window, ratio) for ratio, _ in chosen]
    jobs = [
        (seed_run, (corner, point, suffix, seed))
        for point, (_, suffix) in zip(points, chosen)
        for seed in SEEDS
    ]
    results = spice.run_many(jobs)
    print(f"# schematic, VCO on its tuning point driving the divider, PHY pins under {SIGMA * 1e3:.0f} mV"
          f" threshold mismatch on every device, seeds {SEEDS[0]} to {SEEDS[-1]}, averaged over {CYCLES} cycles")
    out = OrderedDict()
    for index, (point, (ratio, suffix)) in enumerate(zip(points, chosen)):
        records = results[index * len(SEEDS):(index + 1) * len(SEEDS)]
        for record in records:
            log_seed(ratio, record)
        iq, iq_seed = measure.extreme(records, "iq_error_ps", max)
        low, low_seed = measure.extreme(records, "duty_min_pct", min)
        high, high_seed = measure.extreme(records, "duty_max_pct", max)
        out[f"iq_error{suffix}_ps"] = iq
        out[f"duty_min{suffix}_pct"] = low
        out[f"duty_max{suffix}_pct"] = high
        out[f"iq_error{suffix}_seed"] = iq_seed["seed"]
        out[f"duty_min{suffix}_seed"] = low_seed["seed"]
        out[f"duty_max{suffix}_seed"] = high_seed["seed"]
        out[f"band{suffix}"] = point["band"]
        out[f"vctrl{suffix}_v"] = point["vctrl"]
        out[f"frequency{suffix}_ghz"] = sum(r["frequency_hz"] for r in records) / len(records) / 1e9
        out[f"retuned{suffix}_seeds"] = sum(r["retuned"] for r in records)
    out["seeds"] = len(SEEDS)
    return out
