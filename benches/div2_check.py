import sys

import numpy as np

from benches import measure, spice

PHASES = ["i", "q", "ib", "qb"]
# the buffer inverts, so the buffer of ib drives the PHY's I
PHY = {"i": "ib", "q": "qb", "ib": "i", "qb": "q"}
CLOCK_START = 0.1e-9
RESET_RELEASE = 1.0e-9


def clock_driver(name, source, node):
    """A real clock edge: a pulse behind two inverters."""
    return [
        source,
        f"N{name}p1 {name}a {name}s vload vload pmos_lvt l=20n nfin=4",
        f"N{name}n1 {name}a {name}s VSS VSS nmos_lvt l=20n nfin=4",
        f"N{name}p2 {node} {name}a vclock vclock pmos_lvt l=20n nfin=12",
        f"N{name}n2 {node} {name}a VSS VSS nmos_lvt l=20n nfin=12",
        f"C{name}a {name}a VSS {{cwire}}",
    ]


def deck(fin, cycles=12, settle=4, reset=RESET_RELEASE, step=1e-12):
    """Bench body for one input frequency, output waveforms in out.raw."""
    period = 1.0 / fin
    edge = 15e-12
    width = period / 2 - edge
    start = CLOCK_START
    stop = reset + (settle + cycles) * 2 * period
    lines = [
        "Vground VSS 0 0",
        "Vdiv vdiv VSS {vdd}",
        "Vbuf vbuf VSS {vdd}",
        "Vload vload VSS {vdd}",
        "Vclock vclock VSS {vdd}",
    ]
    lines += clock_driver(
        "ckdrive",
        f"Vcks ckdrives VSS PULSE({{vdd}} 0 {start:.6g} {edge:.3g} {edge:.3g} {width:.6g} {period:.6g})",
        "ck",
    )
    lines += clock_driver(
        "ckbdrive",
        f"Vckbs ckbdrives VSS PULSE(0 {{vdd}} {start:.6g} {edge:.3g} {edge:.3g} {width:.6g} {period:.6g})",
        "ckb",
    )
    lines += [
        f"Vrsts rsts VSS PWL(0 {{vdd}} {reset:.6g} {{vdd}} {reset + 30e-12:.6g} 0)",
        "Nrstp rst_n rsts vload vload pmos_lvt l=20n nfin=2",
        "Nrstn rst_n rsts VSS VSS nmos_lvt l=20n nfin=2",
        "Xdiv ck ckb rst_n i q ib qb vdiv VSS div2",
    ]
    for phase in PHASES:
        lines += [
            f"Xmmd{phase} {phase} vload VSS clock_dummy",
            f"Xbuf{phase} {phase} y{phase} vbuf VSS buffer",
            f"Cphy{phase} y{phase} VSS {{50f*cscale}}",
            f"Cw{phase} {phase} VSS {{cwire}}",
        ]
    # the monitor off, en, selects, skew_en and trim low, with a stand-in for the bias block's
    # sampler output
    lines += [
        f"Xmonitor i q ib qb {' '.join(['VSS'] * 11)} monitor_bias monitor_smp monitor_hit vload VSS monitor_fe",
        "Nmonitor_sink monitor_bias monitor_bias VSS VSS nmos_lvt l=40n nfin=3",
        "Cmonitor_smp monitor_smp VSS {1f*cscale}",
        "Cmonitor_hit monitor_hit VSS {1f*cscale}",
    ]
    for node in ["ck", "ckb", "rst_n", "monitor_bias", "monitor_smp", "monitor_hit"]:
        lines.append(f"Cw{node} {node} VSS {{cwire}}")
    vectors = " ".join(
        [f"v({p})" for p in PHASES] + [f"v(y{p})" for p in PHASES] + ["v(ck)", "v(ckb)", "i(vdiv)", "i(vbuf)", "i(vclock)"]
    )
    lines += [
        ".options method=trap",
        f".tran {step:.3g} {stop:.6g} 0 {step:.3g}",
        ".control",
        "run",
        "set filetype=ascii",
        f"write out.raw {vectors}",
        ".endc",
    ]
    return "\n".join(lines), reset + settle * 2 * period


def spacing_error(reference, later, period):
    """Mean delay from each reference edge to the next later edge, less a quarter period."""
    reference = np.asarray(reference, dtype=float)
    later = np.asarray(later, dtype=float)
    if reference.size < 2 or later.size < 2:
        raise measure.MeasurementError("too few edges for a spacing")
    delays = []
    for t in reference:
        after = later[later > t]
        if after.size == 0:
            continue
        delays.append(after[0] - t)
    if len(delays) < 2:
        raise measure.MeasurementError("too few edge pairs for a spacing")
    delays = np.array(delays)
    if np.any(delays > period / 2):
        raise measure.MeasurementError("a later edge more than half a period away")
    return float(np.mean(delays) - period / 4)


def divides(ck_rise, out_rise, start, stop):
    """True when the output has exactly one rising edge in each two clock periods."""
    ck = np.asarray(ck_rise, dtype=float)
    ck = ck[(ck >= start) & (ck < stop)]
    out = np.asarray(out_rise, dtype=float)
    if ck.size < 5:
        raise measure.MeasurementError("too few clock edges")
    for t0, t1 in zip(ck[:-2:2], ck[2::2]):
        if measure.count_between(out, t0, t1) != 1:
            return False
    return True


def transition(time, wave, low, high, start, rising=True):
    """Mean 20-to-80 style transition time between levels low and high after start."""
    if not low < high:
        raise measure.MeasurementError("low level is not below high level")
    first = after(measure.edges(time, wave, low if rising else high, rising=rising), start)
    second = measure.edges(time, wave, high if rising else low, rising=rising)
    times = []
    for t in first:
        later = second[second > t]
        if later.size:
            times.append(later[0] - t)
    if not times:
        raise measure.MeasurementError("no complete transition")
    return float(np.mean(times))


def after(values, start):
    return values[values > start]


def figures_at(corner, fin, name=None):
    name = name or f"f{fin / 1e9:.2f}"
    body, start = deck(fin)
    spice.simulate(corner, name, body)
    return analyse(corner, name, fin, start)


def analyse(corner, name, fin, start):
    wave = spice.read_raw(corner.folder / name / "out.raw")
    wanted = ["time", "v(ck)", "i(vdiv)", "i(vbuf)", "i(vclock)"] + [f"v({p})" for p in PHASES] + [f"v(y{p})" for p in PHASES]
    missing = [v for v in wanted if v not in wave]
    if missing:
        raise spice.SimulationError(f"{name}: no vector {', '.join(missing)}")
    time = wave["time"]
    half = corner.vdd / 2
    period = 2.0 / fin
    stop = time[-1]
    out = {}
    ck_rise = measure.edges(time, wave["v(ck)"], half)
    held = (time > RESET_RELEASE / 2) & (time < RESET_RELEASE - 50e-12)
    if not held.any():
        raise measure.MeasurementError("the waveform does not cover the reset")
    reset_ok = all(wave[f"v({p})"][held].max() < 0.2 * corner.vdd for p in ("i", "q"))
    ok = reset_ok
    for p in PHASES:
        ok = ok and divides(ck_rise, measure.edges(time, wave[f"v({p})"], half), start, stop - period)
    out["divides"] = float(ok)
    out["reset_low"] = float(reset_ok)
    rise = {p: after(measure.edges(time, wave[f"v(y{p})"], half), start) for p in PHASES}
    fall = {p: after(measure.edges(time, wave[f"v(y{p})"], half, rising=False), start) for p in PHASES}
    i_phy, q_phy = PHY["i"], PHY["q"]
    out["iq_error_rise_ps"] = spacing_error(rise[i_phy], rise[q_phy], period) * 1e12
    out["iq_error_fall_ps"] = spacing_error(fall[i_phy], fall[q_phy], period) * 1e12
    out["iq_error_ps"] = measure.worst([out["iq_error_rise_ps"], out["iq_error_fall_ps"]])
    raw_rise = {p: after(measure.edges(time, wave[f"v({p})"], half), start) for p in PHASES}
    out["iq_error_divider_ps"] = spacing_error(raw_rise["i"], raw_rise["q"], period) * 1e12
    for p in PHASES:
        out[f"duty_{PHY[p]}_pct"] = 100 * measure.duty(time, wave[f"v(y{p})"], half, start=start)
        out[f"duty_divider_{p}_pct"] = 100 * measure.duty(time, wave[f"v({p})"], half, start=start)
    duties = [out[f"duty_{p}_pct"] for p in PHASES]
    out["duty_min_pct"] = min(duties)
    out["duty_max_pct"] = max(duties)
    y = wave[f"v(y{i_phy})"]
    out["rise_ps"] = 1e12 * transition(time, y, 0.2 * corner.vdd, 0.8 * corner.vdd, start)
    out["fall_ps"] = 1e12 * transition(time, y, 0.2 * corner.vdd, 0.8 * corner.vdd, start, rising=False)
    edges_i = rise[i_phy]
    t0, t1 = edges_i[0], edges_i[-1]
    out["div2_mw"] = -1e3 * measure.average_power(time, wave["i(vdiv)"], corner.vdd, t0, t1)
    out["clock_drive_mw"] = -1e3 * measure.average_power(time, wave["i(vclock)"], corner.vdd, t0, t1)
    out["buffers_mw"] = -1e3 * measure.average_power(time, wave["i(vbuf)"], corner.vdd, t0, t1)
    return out


def main(argv):
    """python -m benches.div2_check [GHz,GHz,...] [corner ...]"""
    corners = argv[1:] or ["tt"]
    freqs = [float(f) * 1e9 for f in argv[0].split(",")] if argv else [2.9e9, 3.2e9, 4.8e9, 5.3e9]
    failed = False
    for name in corners:
        corner = spice.local_corner(name, folder=spice.ROOT / "build" / "divider" / name)
        for fin in freqs:
            label = f"{name}.f{fin / 1e9:.2f}"
            try:
                values = figures_at(corner, fin)
            except (spice.SimulationError, measure.MeasurementError) as exc:
                print(f"{label}: failed: {exc}", file=sys.stderr)
                failed = True
                continue
            for key, value in values.items():
                print(f"{label}.{key} = {value:.4g}")
            failed = failed or values["divides"] != 1 or values["reset_low"] != 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
