import argparse
import random
import sys

import numpy as np

from benches import measure, spice

MODULI = (6, 7, 8, 9, 10)
RUNS = [("ff", 2.4e9), ("ff", 1.6e9), ("tt", 2.4e9), ("tt", 1.6e9), ("ss", 2.4e9), ("ss", 1.6e9), ("ss", 3.0e9)]
RESET_RELEASE = 2.0e-9
EDGE = 20e-12
SETUP_MARGIN = 100e-12
HOLD_MARGIN = 20e-12
DUTY_MIN = 0.40
POWER_BUDGET = 0.5e-3


def transition_order(moduli, seed):
    """A closed walk through every ordered pair of moduli, self pairs included, in a seeded order."""
    rng = random.Random(seed)
    unused = {a: list(moduli) for a in moduli}
    for a in moduli:
        rng.shuffle(unused[a])
    stack = [moduli[0]]
    walk = []
    while stack:
        node = stack[-1]
        if unused[node]:
            stack.append(unused[node].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def modulus_sequence(seed):
    """Every transition between moduli, then four drawn at random."""
    rng = random.Random(seed)
    return transition_order(MODULI, seed) + [rng.choice(MODULI) for _ in range(4)]


def change_times(applied, first_rise, period, seed):
    """One modulus change a period between two div rises: every third change just after a rise,
    every third just before the next, the rest at seeded random times."""
    rng = random.Random(seed + 1)
    rises = first_rise + period * np.concatenate(([0], np.cumsum(applied)))
    times = []
    for j in range(len(applied) - 1):
        early, late = HOLD_MARGIN, applied[j] * period - SETUP_MARGIN
        offset = (early, late, rng.uniform(early, late))[j % 3]
        times.append(rises[j] + offset)
    return times, rises[-1]


def div_cycles(clock_rises, div_rises, div_falls):
    """Clock count, high clocks, high fraction and clock-to-div delays of every whole div period.

    A div period is counted from the clock edge that launched one div rise to the
    edge that launched the next."""
    clock_rises = np.asarray(clock_rises, dtype=float)
    div_rises = np.asarray(div_rises, dtype=float)
    div_falls = np.asarray(div_falls, dtype=float)
    if div_rises.size < 2:
        raise measure.MeasurementError("fewer than two div rising edges")
    if np.any(np.diff(clock_rises) <= 0) or np.any(np.diff(div_rises) <= 0):
        raise measure.MeasurementError("edge times do not increase")
    launches = []
    for rise in div_rises:
        before = clock_rises[clock_rises < rise]
        if before.size == 0:
            raise measure.MeasurementError("a div rise before the first clock rise")
        launches.append(before[-1])
    cycles = []
    for j in range(div_rises.size - 1):
        start, stop = div_rises[j], div_rises[j + 1]
        falls = div_falls[(div_falls > start) & (div_falls < stop)]
        if falls.size != 1:
            raise measure.MeasurementError("a div period without exactly one falling edge")
        fall_launch = clock_rises[clock_rises < falls[0]][-1]
        cycles.append(
            {
                "clocks": measure.count_between(clock_rises, launches[j], launches[j + 1]),
                "high_clocks": measure.count_between(clock_rises, launches[j], fall_launch),
                "duty": (falls[0] - start) / (stop - start),
                "delay": start - launches[j],
                "fall_delay": falls[0] - fall_launch,
            }
        )
    return cycles


def sequence_errors(applied, cycles):
    """Indices of div periods whose clock count differs from the modulus registered at their start."""
    if len(cycles) < len(applied):
        raise measure.MeasurementError(f"{len(cycles)} div periods for {len(applied)} moduli")
    return [j for j, m in enumerate(applied) if cycles[j]["clocks"] != m]


def per_modulus(applied, cycles):
    """Lowest and highest duty and delay of the periods run at each modulus."""
    table = {}
    for m in sorted(set(applied)):
        chosen = [cycles[j] for j, n in enumerate(applied) if n == m]
        duties = [c["duty"] for c in chosen]
        delays = [c["delay"] for c in chosen]
        table[m] = {
            "periods": len(chosen),
            "clocks": sorted({c["clocks"] for c in chosen}),
            "duty_min": min(duties),
            "duty_max": max(duties),
            "delay_min": min(delays),
            "delay_max": max(delays),
            "fall_delay_mean": float(np.mean([c["fall_delay"] for c in chosen])),
            "high_clocks": sorted({c["high_clocks"] for c in chosen}),
        }
    return table


def write_cycles(path, applied, cycles):
    lines = ["# written by write_cycles in benches/mmd_check.py", "modulus  clocks  high_clocks  delay_ps  fall_delay_ps"]
    for m, c in zip(applied, cycles):
        lines.append(f"{m:7d}  {c['clocks']:6d}  {c['high_clocks']:11d}  {c['delay'] * 1e12:8.2f}  {c['fall_delay'] * 1e12:13.2f}")
    path.write_text("\n".join(lines) + "\n")


def bit_sources(applied, changes, stop):
    """PWL sources of the complement of each modulus bit, for an inverter in front of each pin."""
    lines = []
    for bit in range(4):
        points = [(0.0, 1 - ((applied[0] >> bit) & 1))]
        for j in range(1, len(applied)):
            old = 1 - ((applied[j - 1] >> bit) & 1)
            new = 1 - ((applied[j] >> bit) & 1)
            if new != old:
                points.append((changes[j - 1], old))
                points.append((changes[j - 1] + EDGE, new))
        points.append((stop, points[-1][1]))
        text = " ".join(f"{t:.6e} {{{level}*vdd}}" for t, level in points)
        lines.append(f"Vm{bit} m{bit}_source 0 pwl({text})")
        lines.append(f"Xm{bit} m{bit}_source m{bit} VDD 0 mmd_inverter")
    return "\n".join(lines)


def deck(frequency, applied, changes, stop, step, release=RESET_RELEASE):
    period = 1 / frequency
    return f"""
Vbench VDD 0 pwl(0 0 200p {{vdd}})
Vmmd mmd_supply 0 pwl(0 0 200p {{vdd}})
Vclock clock_source 0 pulse(0 {{vdd}} 300p {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})
Xdrive1 clock_source clock_mid VDD 0 mmd_inverter pfins=2 nfins=2
Xdrive2 clock_mid clk VDD 0 mmd_inverter pfins=4 nfins=3
Xcopy1 clock_source copy_mid VDD 0 mmd_inverter pfins=2 nfins=2
Xcopy2 copy_mid clk_copy VDD 0 mmd_inverter pfins=4 nfins=3
Xdummy clk_copy VDD 0 clock_dummy
Vreset reset_source 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + EDGE:.6e} 0)
Xreset reset_source rst_n VDD 0 mmd_inverter
{bit_sources(applied, changes, stop)}
Xmmd clk m0 m1 m2 m3 rst_n div mmd_supply 0 mmd
Xload div div_load VDD 0 mmd_inverter pfins=4 nfins=4
Cload div_load 0 {{cwire}}
.options method=trap reltol=1e-4
.tran {step:.4e} {stop:.6e} 0 {step:.4e}
.control
run
set filetype=ascii
wrdata waves.txt v(clk) v(clk_copy) v(div) i(Vmmd)
.endc
"""


def simulate(corner, name, frequency, applied, changes, stop, release=RESET_RELEASE, step=None):
    # the kit's models can stall the step near a fast edge, so fall back to 1 ps
    for step in (step or min(3e-12, 1 / frequency / 140), 1e-12):
        try:
            spice.simulate(corner, name, deck(frequency, applied, changes, stop, step, release))
            break
        except spice.SimulationError:
            log = (corner.folder / name / "run.log").read_text().lower()
            if step == 1e-12 or "timestep too small" not in log:
                raise
    path = corner.folder / name / "waves.txt"
    if not path.exists():
        raise spice.SimulationError(f"{name}: no waveform file")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 8:
        raise spice.SimulationError(f"{name}: waveform file has the wrong shape")
    time, clk, copy, div, current = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], clk[keep], copy[keep], div[keep], current[keep]


def check(corner_name, frequency, seed=7):
    corner = spice.local_corner(corner_name, folder=spice.ROOT / "build" / "mmd" / corner_name)
    period = 1 / frequency
    level = corner.vdd / 2
    label = f"{corner_name}_{frequency / 1e9:.1f}g"

    # first div rise and delay
    first = MODULI[0]
    stop = RESET_RELEASE + (3 * first + 2) * period
    time, clk, _, div, _ = simulate(corner, f"start_{label}", frequency, [first], [], stop)
    rises = measure.edges(time, div, level)
    rises = rises[rises > RESET_RELEASE]
    if rises.size < 2:
        raise measure.MeasurementError(f"{label}: div does not start after reset")
    first_rise = rises[0]

    # moduli changed once a period at seeded random times
    applied = modulus_sequence(seed)
    changes, last_rise = change_times(applied, first_rise, period, seed)
    stop = last_rise + 3 * period
    time, clk, copy, div, current = simulate(corner, f"sequence_{label}", frequency, applied, changes, stop)

    clock_rises = measure.edges(time, clk, level)
    div_rises = measure.edges(time, div, level)
    div_rises = div_rises[div_rises > RESET_RELEASE]
    div_falls = measure.edges(time, div, level, rising=False)
    cycles = div_cycles(clock_rises, div_rises, div_falls)
    errors = sequence_errors(applied, cycles)
    table = per_modulus(applied, cycles[: len(applied)])
    gaps = [changes[j] - div_rises[j] for j in range(len(changes))]
    slack = [div_rises[j + 1] - changes[j] for j in range(len(changes))]

    copy_rises = measure.edges(time, copy, level)
    copy_falls = measure.edges(time, copy, level, rising=False)
    clock_falls = measure.edges(time, clk, level, rising=False)
    count = min(clock_rises.size, copy_rises.size, clock_falls.size, copy_falls.size) - 1
    dummy_skew = max(
        measure.worst(copy_rises[1:count] - clock_rises[1:count]),
        measure.worst(copy_falls[1:count] - clock_falls[1:count]),
    )

    write_cycles(corner.folder / f"sequence_{label}" / "cycles.txt", applied, cycles[: len(applied)])
    power = -measure.average_power(time, current, corner.vdd, div_rises[1], div_rises[len(applied)])
    return {
        "label": label,
        "applied": applied,
        "errors": errors,
        "table": table,
        "first_rise_after_release": first_rise - RESET_RELEASE,
        "change_after_rise_min": min(gaps),
        "change_before_next_min": min(slack),
        "dummy_skew": dummy_skew,
        "power": power,
    }


def report(result):
    lines = [f"{result['label']}: {len(result['applied'])} periods, sequence errors {len(result['errors'])}"]
    lines.append("  modulus  periods  clocks  high  duty_min  duty_max  delay_ps_min  delay_ps_max  fall_delay_ps")
    for m, row in result["table"].items():
        lines.append(
            f"  {m:7d}  {row['periods']:7d}  {','.join(map(str, row['clocks'])):>6}  {','.join(map(str, row['high_clocks'])):>4}  {row['duty_min']:8.3f}  "
            f"{row['duty_max']:8.3f}  {row['delay_min'] * 1e12:12.2f}  {row['delay_max'] * 1e12:12.2f}  {row['fall_delay_mean'] * 1e12:13.2f}"
        )
    lines.append(
        f"  modulus change {result['change_after_rise_min'] * 1e12:.0f} ps after div rise at the earliest, "
        f"{result['change_before_next_min'] * 1e12:.0f} ps before the next at the latest"
    )
    lines.append(f"  first div rise {result['first_rise_after_release'] * 1e12:.0f} ps after rst_n release")
    lines.append(f"  clk to dummy input skew {result['dummy_skew'] * 1e12:.3f} ps, power {result['power'] * 1e6:.1f} uW")
    return "\n".join(lines)


def failures(result):
    found = []
    if result["errors"]:
        found.append(f"{result['label']}: periods {result['errors']} differ from their modulus")
    for m, row in result["table"].items():
        if row["clocks"] != [m]:
            found.append(f"{result['label']}: modulus {m} gave {row['clocks']} clocks")
        if row["duty_min"] < DUTY_MIN:
            found.append(f"{result['label']}: modulus {m} duty {row['duty_min']:.3f}")
    if result["change_after_rise_min"] <= 0 or result["change_before_next_min"] <= 0:
        found.append(f"{result['label']}: a modulus change fell outside its period")
    if result["label"].startswith("tt_2.4") and result["power"] > POWER_BUDGET:
        found.append(f"{result['label']}: power {result['power'] * 1e3:.3f} mW")
    return found


def guarded(corner_name, frequency, seed):
    try:
        return check(corner_name, frequency, seed)
    except (spice.SimulationError, measure.MeasurementError) as exc:
        return f"{corner_name} {frequency / 1e9:.1f} GHz: {exc}"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append")
    parser.add_argument("--seed", type=int, default=7)
    args = parser.parse_args(argv)
    runs = [r for r in RUNS if not args.corner or r[0] in args.corner]
    results = spice.run_many([(guarded, (c, f, args.seed)) for c, f in runs])
    found = []
    for result in results:
        if isinstance(result, str):
            found.append(result)
            continue
        print(report(result))
        found += failures(result)
    for line in found:
        print("fail:", line)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
