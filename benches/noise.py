import math
import re
from dataclasses import dataclass, field

import numpy as np

from benches import blocks, loop, measure, pump, spice
from benches.spice import SimulationError

REFERENCE_HZ = 250e6
TARGET_HZ = 2.4e9
BAND_BITS = 5
RING_NODES = ["p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3"]
RAILS = ["top", "bottom"]
SEED = 20261220
WARM_UP = 1.5e-9
# eight kicks on each ring site give sixteen phases for three harmonics, and four on each rail
KICK_SITES = {"p1": 8, "n1": 8, "top": 4, "bottom": 4}
# an edge settles to the kick's whole step within one period, so the next kick waits for two
KICK_GAP = 2
KICK_CHARGE = {"p1": 8e-15, "n1": 8e-15, "top": 16e-15, "bottom": 16e-15}
KICK_WIDTH = 3e-12
RAIL_CURRENT = 100e-6
RAIL_WINDOW = 0.9e-9
RAIL_SETTLE = 0.25e-9
HARMONICS = 3
PHASE_POINTS = 12
STEP = 3e-12
# The kicked and free copies share one deck and so every time step. A charge tolerance of
# 1e-15 C with trtol=7 reads the ring's jitter within 2.5% of the start-up file's at tt and
# ff, at under half the CPU. ngspice's own 1e-14 C bent the sensitivity at some phases.
ISF_OPTIONS = "method=trap trtol=7 chgtol=1e-15"
# KLU reads the overlap within 0.001 ps of the default solver at 0.5 to 0.7 of its CPU
OVERLAP_OPTIONS = pump.OPERATING_POINT + " klu"
NOISE_LOW_HZ = 1e3
NOISE_HIGH_HZ = 1e9
VALUES = "values.txt"
ISF_COPIES = ("kicked", "free")
# Steps are read where p0 crosses its mid-swing, since its slow edge interpolates closely
# between the deck's longer steps. Read on ck's sharp edge, the ring's jitter came out 9%
# high at ff.
EDGE_NODE = "p0"


@dataclass
class NoiseSources:
    """Noise of the loop's blocks at one corner, from .noise at the blocks' bias points and
    impulse sensitivities from a kicked transient. Devices are silent in ngspice's transient,
    so every figure built from these is an estimate, with BSIM-CMG default noise parameters.

    The oscillator's open-loop timing noise is vco_white / f^2 + vco_flicker / f^3 (s^2/Hz),
    in which the flicker of each independent device is weighted by the impulse sensitivity
    and summed in power. The pump's output current noise, averaged over the reference cycle,
    is pump_white + pump_flicker / f (A^2/Hz), its flicker weighted by the square of the
    share of the cycle in which it flows. Reference and DTC edges carry white jitter per edge
    (s rms) and a slow delay noise of flicker / f (s^2/Hz)."""

    corner: str
    temperature_k: float
    vco_white: float
    vco_flicker: float
    pump_white: float
    pump_flicker: float
    reference_jitter: float
    reference_flicker: float
    dtc_jitter: float
    dtc_flicker: float
    details: dict = field(default_factory=dict, repr=False)

    def __post_init__(self):
        for name in ["temperature_k", "vco_white", "vco_flicker", "pump_white", "pump_flicker",
                     "reference_jitter", "reference_flicker", "dtc_jitter", "dtc_flicker"]:
            value = getattr(self, name)
            if not (np.isfinite(value) and value >= 0):
                raise ValueError(f"{name} must be finite and not negative, not {value}")
        if self.temperature_k <= 0:
            raise ValueError("temperature must be positive")


def subckt_text(netlist, name):
    """The lines of one subcircuit in a netlist, from .subckt to its .ends."""
    lines = netlist.splitlines()
    start = next((i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.I)), None)
    if start is None:
        raise SimulationError(f"subcircuit {name} is not in the netlist")
    for stop in range(start + 1, len(lines)):
        if re.match(r"\.ends\b", lines[stop], re.I):
            return lines[start:stop + 1]
    raise SimulationError(f"subcircuit {name} has no .ends")


def probe(netlist, name, nets, rename=None, keep=None):
    """A copy of a subcircuit with some of its own nets brought out as ports after its own,
    so that a bench can kick or hold them. keep, when given, picks the device lines kept."""
    lines = subckt_text(netlist, name)
    head = lines[0].split()
    ports = [w for w in head[2:] if "=" not in w]
    params = [w for w in head[2:] if "=" in w]
    new_name = rename or f"{name}_probe"
    body = lines[1:-1]
    if keep is not None:
        body = [line for line in body if not line.strip() or line.lstrip()[0] in "*" or keep(line)]
    text = [" ".join([".subckt", new_name] + ports + list(nets) + params)] + body + [f".ends {new_name}"]
    return "\n".join(text) + "\n"


def channel_devices(netlist, name, net, path=""):
    """ngspice names and models of the devices whose drain or source is on net of subcircuit
    name, through its instances. path is the instance path of name in the deck."""
    lines = subckt_text(netlist, name)
    found = []
    for line in lines[1:-1]:
        words = [w for w in line.split() if "=" not in w]
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].upper()
        if kind == "N":
            drain, _, source, _, model = words[1:6]
            if net.lower() in (drain.lower(), source.lower()):
                found.append((f"n.{path}{words[0]}".lower(), model.lower()))
        elif kind == "X":
            child = words[-1]
            ports = [w for w in subckt_text(netlist, child)[0].split()[2:] if "=" not in w]
            for port, node in zip(ports, words[1:-1]):
                if node.lower() == net.lower():
                    found += channel_devices(netlist, child, port, f"{path}{words[0]}.")
    return found


def subckt_nets(netlist, name, path=""):
    """ngspice names of the nets inside subcircuit name and through its instances, leaving out
    its ports. path is the instance path of name in the deck."""
    lines = subckt_text(netlist, name)
    ports = {w.lower() for w in lines[0].split()[2:] if "=" not in w}
    found = set()
    for line in lines[1:-1]:
        words = [w for w in line.split() if "=" not in w]
        if not words or words[0][0] in "*.+":
            continue
        kind = words[0][0].upper()
        nets = {"N": words[1:5], "X": words[1:-1]}.get(kind, words[1:3])
        found |= {f"{path}{net}".lower() for net in nets if net.lower() not in ports}
        if kind == "X":
            found |= subckt_nets(netlist, words[-1], f"{path}{words[0]}.".lower())
    return found


def band_lines(band):
    if not 0 <= band < 2**BAND_BITS:
        raise ValueError(f"band {band} outside 0 to {2**BAND_BITS - 1}")
    return "".join(f"Vband{bit} band{bit} 0 {{{'vdd' if band >> bit & 1 else 0}}}\n" for bit in range(BAND_BITS))


def kick_schedule(period, seed=SEED):
    """Sites and centre times of the kicks. Each site's kicks sit at stratified random phases
    of the cycle. The kicks run in order of phase, each KICK_GAP cycles and the phase step
    after the one before, so that a kick lands only after the last one's step has settled."""
    rng = np.random.default_rng(seed)
    kicks = []
    for site, count in KICK_SITES.items():
        phases = (rng.permutation(count) + rng.uniform(0, 1, count)) / count
        kicks += [(float(phase), site) for phase in phases]
    kicks.sort()
    times = []
    for index, (phase, _) in enumerate(kicks):
        times.append(WARM_UP + (index * KICK_GAP + phase) * period)
    return [(site, time) for (_, site), time in zip(kicks, times)]


def kick_source(site, kicks):
    """Triangular current pulses into one site, each carrying its site's charge."""
    peak = KICK_CHARGE[site] / KICK_WIDTH
    points = [(0.0, 0.0)]
    for name, centre in kicks:
        if name != site:
            continue
        points += [(centre - KICK_WIDTH, 0.0), (centre, peak), (centre + KICK_WIDTH, 0.0)]
    return " ".join(f"{t:.6e} {i:.6g}" for t, i in points)


def rail_source(start, stop, ramp=20e-12):
    return " ".join(
        f"{t:.6e} {i:.6g}"
        for t, i in [(0, 0), (start, 0), (start + ramp, RAIL_CURRENT), (stop, RAIL_CURRENT), (stop + ramp, 0)]
    )


def isf_deck(corner, band, vctrl, kicks, rail_windows, stop):
    """Two copies of the VCO, each with the divide-by-2 on ck and ckb and the MMD's clock
    input stage (its clock dummy) on each phase, one kicked and one free. The ring reaches
    the divider only through the ck and ckb buffers, so the PHY buffers and monitor taps
    beyond the divider are left out."""
    netlist = corner.netlist.read_text()
    probe_vco = probe(netlist, "vco", RING_NODES + RAILS)
    nets = " ".join(RING_NODES + RAILS)
    phases = ["i", "q", "ib", "qb"]
    copy = [
        f".subckt isf_copy vctrl band0 band1 band2 band3 band4 en rst_n ck {nets} VDD",
        f"Xvco vctrl band0 band1 band2 band3 band4 en ck ckb VDD 0 {nets} vco_probe",
        "Xdiv2 ck ckb rst_n i q ib qb VDD 0 div2",
        *[f"Xdummy_{p} {p} VDD 0 clock_dummy" for p in phases],
        *[f"Cwire_{n} {n} 0 {{cwire}}" for n in ["ck", "ckb", *phases]],
        ".ends isf_copy",
    ]
    copies = "".join(
        f"X{label} vctrl band0 band1 band2 band3 band4 en rst_n {label}_ck "
        + " ".join(f"{label}_{n}" for n in RING_NODES + RAILS) + " VDD isf_copy\n"
        for label in ISF_COPIES
    )
    sources = "".join(f"Ikick_{site} 0 kicked_{site} pwl({kick_source(site, kicks)})\n" for site in KICK_SITES)
    sources += "".join(f"Irail_{rail} 0 kicked_{rail} pwl({rail_source(*rail_windows[rail])})\n" for rail in RAILS)
    start = " ".join(f"v({label}_p0)=0 v({label}_n0)={{vdd}}" for label in ISF_COPIES)
    saved = " ".join([f"v(kicked_{EDGE_NODE})"] + [f"v(free_{n})" for n in RING_NODES + RAILS])
    return probe_vco + "\n".join(copy) + f"""
Vsupply VDD 0 {{vdd}}
Vcontrol vctrl 0 {vctrl:.6f}
Ven en 0 {{vdd}}
Vreset rst_n 0 pwl(0 0 0.3n 0 0.32n {{vdd}})
{band_lines(band)}
{copies}
{sources}
.ic {start}
.options {ISF_OPTIONS}
.tran {STEP:.3g} {stop:.6e} 0 {STEP:.3g}
.control
run
set filetype=ascii
write isf.raw {saved}
quit
.endc
"""


def edge_shifts(kicked, reference):
    """Delay of each edge of the kicked run against the same edge of the run without kicks."""
    kicked = np.asarray(kicked, dtype=float)
    reference = np.asarray(reference, dtype=float)
    count = min(kicked.size, reference.size)
    if count < 3:
        raise measure.MeasurementError("too few edges")
    shifts = kicked[:count] - reference[:count]
    period = np.median(np.diff(reference))
    if np.any(np.abs(shifts) > 0.25 * period):
        raise measure.MeasurementError("the kicked and unkicked edges do not pair up")
    return reference[:count], shifts


def kick_steps(reference, shifts, kicks, end):
    """Phase step of each kick: the delay at the last edge before the next kick (or end)
    less the delay at the last edge before this one, positive when the kick delayed the edges."""
    times = [t for _, t in kicks] + [end]
    if np.any(np.diff(times) <= 0):
        raise measure.MeasurementError("kick times must rise")
    steps = []
    for before, after in zip(times[:-1], times[1:]):
        first = np.nonzero(reference < before)[0]
        last = np.nonzero(reference < after)[0]
        if first.size == 0 or last.size == 0 or last[-1] - first[-1] < 2:
            raise measure.MeasurementError(f"fewer than two edges after the kick at {before:.4e} s")
        steps.append(shifts[last[-1]] - shifts[first[-1]])
    return np.array(steps)


def drift_rate(reference, shifts, begin, end):
    """Growth of the delay per second over a window, once the rail has settled."""
    inside = (reference > begin + RAIL_SETTLE) & (reference < end)
    if np.count_nonzero(inside) < 3:
        raise measure.MeasurementError("fewer than three edges in the held-current window")
    return float(np.polyfit(reference[inside], shifts[inside], 1)[0])


def kick_phases(reference_edges, kicks, period):
    """Phase (0 to 1) of each kick's centre after the last reference edge before it."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    phases = []
    for _, t in kicks:
        before = reference_edges[reference_edges <= t]
        if before.size == 0:
            raise measure.MeasurementError("a kick comes before the first reference edge")
        phases.append(((t - before[-1]) / period) % 1.0)
    return np.array(phases)


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Least-squares Fourier series of a periodic function of phase (0 to 1)."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size < 2 * harmonics + 2:
        raise measure.MeasurementError(f"{phases.size} points cannot fit {harmonics} harmonics")
    matrix = fourier_matrix(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return coefficients


def fourier_matrix(phases, harmonics):
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * n * phases), np.sin(2 * np.pi * n * phases)]
    return np.stack(columns, axis=1)


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    harmonics = (len(coefficients) - 1) // 2
    return fourier_matrix(phases, harmonics) @ coefficients


def isf(corner, band, vctrl, name="noise_isf"):
    """Impulse sensitivities of the ring from one transient of a kicked and a free copy.

    Returns the period, each site's kick phases (0 to 1 after p0 rises) and timing
    sensitivities h (s/C, positive when charge into the node advances the edges), the DC
    sensitivities of the two rails from a held current, and one cycle of the ring's node
    voltages before the first kick for the noise bias points."""
    guess = 1 / (2 * TARGET_HZ)
    kicks = kick_schedule(guess)
    kicks_end = kicks[-1][1] + KICK_GAP * guess
    windows = {}
    start = kicks_end
    for rail in RAILS:
        windows[rail] = (start, start + RAIL_WINDOW)
        start += RAIL_WINDOW + 0.1e-9
    stop = start
    spice.simulate(corner, name, isf_deck(corner, band, vctrl, kicks, windows, stop))
    raw = raw_waves(corner, name, "isf.raw")
    free = raw[f"v(free_{EDGE_NODE})"]
    level = (np.max(free) + np.min(free)) / 2
    runs = {}
    for label in ISF_COPIES:
        edges = measure.fine_edges(raw["time"], raw[f"v({label}_{EDGE_NODE})"], level)
        runs[label] = edges[edges > WARM_UP / 2]
    free_edges = runs["free"]
    reference, shifts = edge_shifts(runs["kicked"], free_edges)
    before = reference[reference < kicks[0][1]]
    if before.size < 4:
        raise measure.MeasurementError(f"too few {EDGE_NODE} edges before the first kick")
    period = float(np.mean(np.diff(reference)))
    if abs(period / guess - 1) > 0.1:
        raise SimulationError(f"{name}: ring period {period * 1e12:.1f} ps, {guess * 1e12:.1f} ps expected")
    steps = kick_steps(reference, shifts, kicks, kicks_end)
    phases = kick_phases(reference, kicks, period)
    sites = {}
    for site in KICK_SITES:
        chosen = [i for i, (s, _) in enumerate(kicks) if s == site]
        sites[site] = {"phase": phases[chosen], "h": -steps[chosen] / KICK_CHARGE[site]}
    rails = {rail: -drift_rate(reference, shifts, *windows[rail]) / RAIL_CURRENT for rail in RAILS}
    time = raw["time"]
    cycle = {"phase": np.linspace(0, 1, PHASE_POINTS, endpoint=False)}
    for net in RING_NODES + RAILS:
        cycle[net] = np.interp(before[-2] + cycle["phase"] * period, time, raw[f"v(free_{net})"])
    return {"period": period, "sites": sites, "rails_dc": rails, "cycle": cycle, "kicks": kicks,
            "shifts": (reference, shifts)}


def noise_lines(output, source, label, number, devices=()):
    """Control lines for the current noise density into one held node at the lowest and
    highest analysis frequencies, its capacitance, conductance and current there, printed as
    label_low, label_high, label_capacitance, label_conductance and label_current. Each of
    devices (ngspice instance names) adds its own share of the density as label_device{k}_low
    and label_device{k}_high. number counts the noise analyses before this one, since each
    leaves two plots."""
    plot = f"noise{2 * number + 1}"
    spectrum = f"{plot}.onoise_spectrum"
    decades = round(math.log10(NOISE_HIGH_HZ / NOISE_LOW_HZ))
    summary = " 1" if devices else ""
    # Each device's value gets a vector of its own, so that a device missing from the plot
    # leaves no value rather than the one before it.
    shares = "".join(
        f"let {label}_device{k}_{end} = {{{plot}.onoise_{device}}}[{index}] ^ 2\n"
        f"echo {label}_device{k}_{end} = $&{label}_device{k}_{end} >> {VALUES}\n"
        for k, device in enumerate(devices)
        for end, index in (("low", 0), ("high", decades))
    )
    return f"""op
let current = {source}#branch
echo {label}_current = $&current >> {VALUES}
ac lin 1 {NOISE_HIGH_HZ:g} {NOISE_HIGH_HZ:g}
let capacitance = abs(imag({source}#branch)) / (2 * pi * {NOISE_HIGH_HZ:g})
echo {label}_capacitance = $&capacitance >> {VALUES}
let conductance = abs(real({source}#branch))
echo {label}_conductance = $&conductance >> {VALUES}
noise v({output}) {source} dec 1 {NOISE_LOW_HZ:g} {NOISE_HIGH_HZ:g}{summary}
let low = {spectrum}[0] ^ 2
let high = {spectrum}[{decades}] ^ 2
echo {label}_low = $&low >> {VALUES}
echo {label}_high = $&high >> {VALUES}
{shares}"""


def simulate_values(corner, name, body, measures):
    """Run a deck whose control lines append their values to a file of their own, since
    ngspice's warnings on stderr can break a value line in the log."""
    folder = corner.folder / name
    (folder / VALUES).unlink(missing_ok=True)
    spice.simulate(corner, name, body)
    path = folder / VALUES
    if not path.exists():
        raise SimulationError(f"{name}: {VALUES} was not written")
    return spice.parse_log(path.read_text(), measures, name)


def free_nodes(text, circuit):
    """Each node of an ngspice 'print all' listing that no source in circuit drives."""
    driven = {line.split()[1].lower() for line in circuit.splitlines() if line[:1] in "VvEeHh" and len(line.split()) > 2}
    nodes = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z_][\w.]*) = ([-+0-9.e]+)\s*$", line.strip().lower())
        if match and match.group(1) not in driven:
            nodes[match.group(1)] = float(match.group(2))
    if not nodes:
        raise SimulationError("the operating point lists no free node")
    return nodes


def rest_nodes(corner, name, circuit):
    """The free nodes of circuit at its operating point, found once by gmin stepping."""
    spice.simulate(corner, name, circuit + ".options method=trap\n.control\nop\nprint all\nquit\n.endc\n")
    return free_nodes((corner.folder / name / "run.log").read_text(), circuit)


def nodeset_lines(nodes):
    return "".join(f".nodeset v({node})={value:.9g}\n" for node, value in sorted(nodes.items()))


def noise_measures(labels):
    return [f"{label}_{value}" for label in labels for value in ("low", "high", "capacitance", "conductance", "current")]


def split_noise(low, high):
    """White level and flicker coefficient (S = white + flicker / f) from the PSD at the
    lowest and highest analysis frequencies."""
    if not (np.isfinite(low) and np.isfinite(high)) or low < 0 or high < 0:
        raise measure.MeasurementError(f"noise densities {low} and {high} are not finite and positive")
    # a density that rises with frequency (noise of a free net coupled through a capacitor)
    # is taken as white at its high value, so it is never lost
    flicker = max((low - high) / (1 / NOISE_LOW_HZ - 1 / NOISE_HIGH_HZ), 0.0)
    white = high - flicker / NOISE_HIGH_HZ
    return white, flicker


def vco_noise_deck(corner, band, vctrl, cycle, devices=()):
    """The ring with every node held at each phase of its cycle in turn, as circuit and control
    lines apart. devices names the instances whose own noise into p1 is read at each phase."""
    netlist = corner.netlist.read_text()
    ring = probe(netlist, "vco", RING_NODES + RAILS)
    supply = probe(netlist, "vco", RAILS, rename="vco_supply",
                   keep=lambda line: re.match(r"N(replica|header|footer)_", line.strip()) is not None)
    nets = " ".join(f"ring_{n}" for n in RING_NODES + RAILS)
    holds = "".join(
        f"Vhold_{n} ring_{n} 0 {cycle[n][0]:.6f}{' ac 1' if n == 'p1' else ''}\n" for n in RING_NODES + RAILS
    )
    rails = "".join(f"Vhold_supply_{r} supply_{r} 0 {np.mean(cycle[r]):.6f} ac 1\n" for r in RAILS)
    senses = "Hsense_p1 sense_p1 0 Vhold_p1 1\n" + "".join(
        f"Hsense_{r} sense_{r} 0 Vhold_supply_{r} 1\n" for r in RAILS
    )
    control = []
    number = 0
    for j in range(len(cycle["phase"])):
        control += [f"alter Vhold_{n} dc={cycle[n][j]:.6f}" for n in RING_NODES + RAILS]
        control.append(noise_lines("sense_p1", "Vhold_p1", f"p1_{j}", number, [d for d, _ in devices]))
        number += 1
    for r in RAILS:
        control.append(noise_lines(f"sense_{r}", f"Vhold_supply_{r}", r, number))
        number += 1
    control = "\n".join(control)
    circuit = ring + supply + f"""
Vsupply VDD 0 {{vdd}}
Vcontrol vctrl 0 {vctrl:.6f}
Ven en 0 {{vdd}}
{band_lines(band)}
Xvco vctrl band0 band1 band2 band3 band4 en ck ckb VDD 0 {nets} vco_probe
Xsupply vctrl band0 band1 band2 band3 band4 en 0 0 VDD 0 supply_top supply_bottom vco_supply
{holds}{rails}{senses}"""
    return circuit, f"""
.options method=trap
.control
{control}
.endc
"""


def flicker_in_power(h, flickers):
    """Flicker weight sum(mean(h sqrt(K))^2) of a node fed by independent sources, each with
    its own flicker coefficient K over the cycle's phases, at the sensitivity h there."""
    h = np.asarray(h, dtype=float)
    if not flickers:
        raise measure.MeasurementError("no flicker source to sum")
    total = 0.0
    for flicker in flickers:
        flicker = np.asarray(flicker, dtype=float)
        if flicker.shape != h.shape or not np.all(np.isfinite(flicker)) or np.any(flicker < 0):
            raise measure.MeasurementError(f"flicker {flicker} does not match the sensitivity's {h.size} phases")
        total += np.mean(h * np.sqrt(flicker)) ** 2
    return float(total)


def node_shares(values, label, count):
    """Low and high densities of each listed device into one node, and of the rest of the
    node's noise (gate currents of the next stages and loads, the band switches through their
    capacitors) as one more source."""
    shares = [(values[f"{label}_device{k}_low"], values[f"{label}_device{k}_high"]) for k in range(count)]
    rest = []
    for end, index in (("low", 0), ("high", 1)):
        total = values[f"{label}_{end}"]
        listed = sum(share[index] for share in shares)
        # the densities are echoed to six digits, so a node that the listed devices fill
        # leaves a rest of either sign within that rounding
        if listed > total * (1 + 1e-4):
            raise measure.MeasurementError(f"{label}: devices give {listed:.4g} of a {end} density of {total:.4g}")
        rest.append(max(total - listed, 0.0))
    return shares + [tuple(rest)]


def vco_noise(corner, band, vctrl, sensitivity, name="noise_vco"):
    """Open-loop timing noise of the ring from its node noise and sensitivities.

    A node whose current noise has PSD S(phase) and whose timing sensitivity is h(phase)
    gives S_x(f) = mean(h^2 S) / (2 pi f)^2 for white noise (Hajimiri and Lee, "A general
    theory of phase noise in electrical oscillators", section IV). Flicker sources of
    independent devices add in power, so each device whose drain or source is on the node
    gives mean(h sqrt(K_d))^2 / f / (2 pi f)^2 for its own flicker K_d(phase) / f, and the rest
    of the node's noise counts as one more source. The eight ring nodes are alike, so p1
    stands for each of them, and its partner n1 checks the symmetry. The rails' noise acts
    through their DC sensitivities, at which every rail device adds in power."""
    cycle = sensitivity["cycle"]
    labels = [f"p1_{j}" for j in range(len(cycle["phase"]))] + RAILS
    devices = channel_devices(corner.netlist.read_text(), "vco", "p1", "xvco.")
    if not devices:
        raise SimulationError("no device drives p1 of the ring")
    circuit, control = vco_noise_deck(corner, band, vctrl, cycle, devices)
    # ac and noise each find their own operating point, so each label costs three. From a
    # listing at the first phase, the phases where the ck buffer's latch sits as it does there
    # converge in a few Newton steps, and the others still step gmin.
    nodes = rest_nodes(corner, f"{name}_rest", circuit)
    measures = noise_measures(labels) + [
        f"p1_{j}_device{k}_{end}" for j in range(len(cycle["phase"])) for k in range(len(devices)) for end in ("low", "high")
    ]
    values = simulate_values(corner, name, circuit + nodeset_lines(nodes) + control, measures)
    phases = cycle["phase"]
    count = len(phases)
    white = np.empty(count)
    flicker = np.empty(count)
    capacitance = np.empty(count)
    source_flicker = np.empty((len(devices) + 1, count))
    for j in range(count):
        label = f"p1_{j}"
        white[j], flicker[j] = split_noise(values[f"{label}_low"], values[f"{label}_high"])
        capacitance[j] = values[f"{label}_capacitance"]
        for k, (low, high) in enumerate(node_shares(values, label, len(devices))):
            source_flicker[k, j] = split_noise(low, high)[1]
    site = sensitivity["sites"]["p1"]
    partner = sensitivity["sites"]["n1"]
    both_phase = np.concatenate([site["phase"], (partner["phase"] + 0.5) % 1.0])
    both_h = np.concatenate([site["h"], partner["h"]])
    coefficients = fourier_fit(both_phase, both_h)
    h = fourier_value(coefficients, phases)
    own = fourier_fit(site["phase"], site["h"])
    mismatch = np.sqrt(np.mean((fourier_value(own, (partner["phase"] + 0.5) % 1.0) - partner["h"]) ** 2))
    h_rms = np.sqrt(np.mean(h**2))
    nodes = len(RING_NODES)
    ring_white = nodes * np.mean(h**2 * white) / (2 * np.pi) ** 2
    ring_flicker = nodes * flicker_in_power(h, list(source_flicker)) / (2 * np.pi) ** 2
    pull_up = [k for k, (_, model) in enumerate(devices) if model.startswith("pmos")]
    pull_down = [k for k, (_, model) in enumerate(devices) if model.startswith("nmos")]
    rails = {}
    for rail in RAILS:
        rail_white, rail_flicker = split_noise(values[f"{rail}_low"], values[f"{rail}_high"])
        rail_h = sensitivity["sites"][rail]["h"]
        rails[rail] = {
            "white": rail_white,
            "flicker": rail_flicker,
            "h_rms": float(np.sqrt(np.mean(rail_h**2))),
            "h_dc": float(sensitivity["rails_dc"][rail]),
            "s_white": float(np.mean(rail_h**2) * rail_white / (2 * np.pi) ** 2),
            "s_flicker": float(sensitivity["rails_dc"][rail] ** 2 * rail_flicker / (2 * np.pi) ** 2),
        }
    swing = float(np.ptp(cycle["p1"]))
    q_max = float(np.mean(capacitance)) * swing
    omega = 2 * np.pi / sensitivity["period"]
    details = {
        "period_s": sensitivity["period"],
        "node_white": white,
        "node_flicker": flicker,
        "node_capacitance_f": capacitance,
        "h": h,
        "h_coefficients": coefficients,
        "partner_mismatch": float(mismatch / h_rms),
        "q_max_c": q_max,
        "gamma_rms": float(h_rms * q_max * omega),
        "gamma_dc": float(coefficients[0] * q_max * omega),
        "ring_white": float(ring_white),
        "ring_flicker": float(ring_flicker),
        "devices": [d for d, _ in devices] + ["rest"],
        "device_flicker": source_flicker,
        "ring_flicker_by_source": {
            source: float(nodes * flicker_in_power(h, [k]) / (2 * np.pi) ** 2)
            for source, k in zip([d for d, _ in devices] + ["rest"], source_flicker)
        },
        "ring_flicker_in_amplitude": float(nodes * np.mean(h * np.sqrt(flicker)) ** 2 / (2 * np.pi) ** 2),
        "ring_flicker_by_group": float(nodes * flicker_in_power(
            h, [source_flicker[pull_up].sum(axis=0), source_flicker[pull_down].sum(axis=0), source_flicker[-1]]
        ) / (2 * np.pi) ** 2),
        "rails": rails,
    }
    total_white = ring_white + sum(r["s_white"] for r in rails.values())
    total_flicker = ring_flicker + sum(r["s_flicker"] for r in rails.values())
    return float(total_white), float(total_flicker), details


def pump_noise_deck(corner, code, vctrl):
    """The pump with both switches on, as in the reset overlap of a locked comparison, and
    with both off, each from its own bias block, vctrl held at the locked voltage. The circuit
    and its control lines come apart, so that a listing of its operating point can go between."""
    bits = " ".join(pump.code_bits(code))
    lines = ["Vdd VDD 0 {vdd}", "Vss VSS 0 0"]
    for state, level in (("on", "VDD"), ("off", "VSS")):
        lines += [
            f"Xbias_{state} VDD ibp_{state} ibn_vco_{state} ibn_dtc_{state} ibn_smp_{state} "
            f"vmid_{state} vlo_{state} vhi_{state} VDD VSS bias",
            f"Vsink_vco_{state} ibn_vco_{state} 0 {{vdd/2}}",
            f"Vsink_dtc_{state} ibn_dtc_{state} 0 {{vdd/2}}",
            f"Vsink_smp_{state} ibn_smp_{state} 0 {{vdd/2}}",
            f"Xcp_{state} {level} {level} {bits} ibp_{state} vctrl_{state} vctrl_{state} VSS VSS "
            f"vmid_{state} vlo_{state} vhi_{state} VDD VSS cp",
            f"Vhold_{state} vctrl_{state} 0 {vctrl:.6f} ac 1",
            f"Hsense_{state} sense_{state} 0 Vhold_{state} 1",
        ]
    control = [".options method=trap", ".control"]
    control += [noise_lines(f"sense_{state}", f"Vhold_{state}", f"pump_{state}", number)
                for number, state in enumerate(("on", "off"))]
    control.append(".endc")
    return "\n".join(lines) + "\n", "\n".join(control)


def cycle_average(on, off, share):
    """Pump output noise over the reference cycle from its densities with both switches on
    (white, flicker) for share of the cycle and with both off for the rest. White noise
    averages with the share. A slow current leaves its charge in each window, so the average
    current is the share of it and its density takes the share squared. The off state's
    leakage reaches vctrl through the off switches for the rest of each cycle and takes
    (1 - share) squared alike."""
    if not 0 < share < 1:
        raise measure.MeasurementError(f"pump share {share} is not inside the cycle")
    white = share * on[0] + (1 - share) * off[0]
    flicker = share**2 * on[1] + (1 - share) ** 2 * off[1]
    return white, flicker


def pump_noise(corner, code, vctrl, name="noise_pump"):
    """Output current noise of the pump averaged over the reference cycle (A^2/Hz), white and
    flicker, from .noise with both switches on and with both off, weighted by the share of the
    cycle in which both conduct as cycle_average says. That share comes from the reset overlap
    of one locked comparison of the transistor PFD and pump."""
    circuit, control = pump_noise_deck(corner, code, vctrl)
    nodes = rest_nodes(corner, f"{name}_rest", circuit)
    values = simulate_values(corner, name, circuit + nodeset_lines(nodes) + control, noise_measures(["pump_on", "pump_off"]))
    on = split_noise(values["pump_on_low"], values["pump_on_high"])
    off = split_noise(values["pump_off_low"], values["pump_off_high"])
    overlap = pump.short_run(corner, [0], f"{name}_overlap", code=code, vhold=vctrl, options=OVERLAP_OPTIONS)["width"]
    if overlap.size != 1 or not 0 < overlap[0] < 0.5 / REFERENCE_HZ:
        raise measure.MeasurementError(f"{name}: reset overlap {overlap} is not one pulse inside the cycle")
    share = float(overlap[0]) * REFERENCE_HZ
    white, flicker = cycle_average(on, off, share)
    details = {"on": on, "off": off, "overlap_s": float(overlap[0]), "share": share}
    return white, flicker, details


def edge_path(time, waves, path, vdd, start):
    """Each path net's crossing of VDD / 2 after the net before it, with its slope there and
    the time it took from leaving its rail (10% of the supply) to the crossing."""
    rows = []
    previous = start
    for net in path:
        wave = waves[net]
        found = []
        for rising in (True, False):
            crossings = measure.edges(time, wave, vdd / 2, rising=rising)
            crossings = crossings[crossings > previous]
            if crossings.size:
                found.append((crossings[0], rising))
        if not found:
            raise measure.MeasurementError(f"{net} does not cross after {previous:.4e} s")
        crossing, rising = min(found)
        departure_level = 0.1 * vdd if rising else 0.9 * vdd
        departures = measure.edges(time, wave, departure_level, rising=rising)
        departures = departures[departures < crossing]
        if departures.size == 0:
            raise measure.MeasurementError(f"{net} never left its rail before crossing")
        slope = abs(np.interp(crossing, time, np.gradient(wave, time)))
        rows.append({"net": net, "time": float(crossing), "rising": rising, "slope": float(slope),
                     "window": float(crossing - departures[-1])})
        previous = crossing
    return rows


def edge_noise_control(rows, held, waves, time):
    """Control lines that hold every net at its value when each path net crosses, and read
    the driving current and the current noise into that net."""
    lines = []
    for number, row in enumerate(rows):
        lines += [f"alter Vhold_{net} dc={np.interp(row['time'], time, waves[net]):.6f}" for net in held]
        lines.append(noise_lines(f"sense_{row['net']}", f"Vhold_{row['net']}", f"edge_{number}", number))
    return "\n".join(lines)


def edge_hold_lines(held, counted):
    lines = [f"Vhold_{net} {net} 0 0{' ac 1' if net in counted else ''}" for net in held]
    lines += [f"Hsense_{net} sense_{net} 0 Vhold_{net} 1" for net in counted]
    return "\n".join(lines) + "\n"


def edge_jitter(rows, values):
    """White jitter per edge (s rms) and slow delay noise coefficient (s^2, S = c / f).

    A net that its driver charges with current I at a slope dv/dt has an effective
    capacitance C = I / (dv/dt), which counts its loads as the transient saw them. Current
    noise S into it over the window in which it moves toward its crossing leaves a voltage
    variance S / (4 g C) (1 - exp(-2 g window / C)), with g its conductance, which is
    (S / 2) window / C^2 when g is small, and the crossing moves by that voltage over the
    slope. A slow current i moves it by i (1 - exp(-g window / C)) / g over the slope."""
    variance = 0.0
    flicker = 0.0
    for number, row in enumerate(rows):
        white, slow = split_noise(values[f"edge_{number}_low"], values[f"edge_{number}_high"])
        current = abs(values[f"edge_{number}_current"])
        conductance = values[f"edge_{number}_conductance"]
        if not (current > 0 and conductance >= 0 and row["slope"] > 0 and row["window"] > 0):
            raise measure.MeasurementError(f"{row['net']}: driving current, slope and window must be positive")
        capacitance = current / row["slope"]
        rate = conductance / capacitance
        memory = row["window"] if rate * row["window"] < 1e-6 else -np.expm1(-2 * rate * row["window"]) / (2 * rate)
        slow_memory = row["window"] if rate * row["window"] < 1e-6 else -np.expm1(-rate * row["window"]) / rate
        row.update(white=white, flicker=slow, current=current, conductance=conductance, capacitance=capacitance)
        variance += white / 2 * memory / current**2
        flicker += slow * (slow_memory / current) ** 2
    return math.sqrt(variance), flicker


def raw_waves(corner, name, raw_name):
    raw = spice.read_raw(corner.folder / name / raw_name)
    keep = np.concatenate(([True], np.diff(raw["time"]) > 0))
    return {key: value[keep] for key, value in raw.items()}


DTC_CODE = 1023
DTC_NETS = [f"t{k}" for k in range(16)] + ["u15", "m1_7", "m2_3", "m3_1", "mx", "r0", "f", "o0"]
# the stages' inner nets, named apart from the DTC's own s6 to s9 select lines
DTC_STAGES = [f"stage{k}" for k in range(1, 16)]
# the slowest code takes tap 15 through the last leg of each mux level, with every fine load on
DTC_MUX = ["m1_7", "m2_3", "m3_1", "mx"]
DTC_STAGE_SHOWN = 8
DTC_PATH = ["t0"] + [net for k in range(1, 16) for net in (f"stage{k}", f"t{k}")] + DTC_NETS[16:] + ["out"]


def dtc_probe(netlist):
    stage = probe(netlist, "dtc_stage", ["s"])
    text = probe(netlist, "dtc", DTC_NETS + DTC_STAGES)
    text = re.sub(
        r"^(Xstage(\d+) \S+ \S+ \S+ VDD VSS) dtc_stage\b",
        lambda m: f"{m.group(1)} stage{m.group(2)} dtc_stage_probe",
        text,
        flags=re.M,
    )
    if text.count("dtc_stage_probe") != len(DTC_STAGES):
        raise SimulationError("the DTC's stages were not all found")
    return stage + text


def dtc_instance():
    pins = " ".join(f"c{k}" for k in range(10))
    nets = " ".join(f"dtc_{n}" for n in DTC_NETS + DTC_STAGES)
    return f"Xdtc in {pins} out last VDD VSS {nets} dtc_probe\n"


def dtc_names(net):
    return "in" if net == "in" else "out" if net == "out" else f"dtc_{net}"


def dtc_nodes(netlist):
    """Every net of the DTC as the noise decks name it, its own nets and ports but the rails
    and code inputs."""
    ports = ["in", "out", "last"] + [dtc_names(n) for n in DTC_NETS + DTC_STAGES]
    return sorted(set(ports) | subckt_nets(dtc_probe(netlist) + netlist, "dtc_probe", "xdtc."))


def dtc_transient_deck(corner):
    """The DTC at its slowest code as its own bench drives and loads it, one rising edge."""
    state = blocks.dtc_rest_state(DTC_CODE, corner.vdd)
    renamed = {}
    for node, value in state.items():
        local = node.split(".", 1)[1]
        stage = re.match(r"xstage(\d+)\.s$", local)
        if stage:
            renamed[f"dtc_stage{stage.group(1)}"] = value
        elif local in DTC_NETS:
            renamed[f"dtc_{local}"] = value
        else:
            renamed[node] = value
    renamed.update({"in": 0.0, "div": corner.vdd, "out": 0.0, "last": 0.0})
    saved = " ".join(f"v({n})" for n in dtc_nodes(corner.netlist.read_text()))
    lines = [
        dtc_probe(corner.netlist.read_text()),
        "Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        f"Vsource source 0 pulse(0 {{vdd}} {blocks.DTC_START} {blocks.DTC_EDGE} {blocks.DTC_EDGE} {blocks.DTC_HIGH} {blocks.DTC_PERIOD})",
        "Xdriver0 source div VDD VSS dtc_inverter fins=2",
        "Xdriver1 div in VDD VSS dtc_inverter fins=4",
        dtc_instance(),
        "Xflop0 VSS VDD out VDD VDD VDD q0 DFFASRHQNx1_ASAP7_75t_L",
        "Xflop1 VSS VDD out VDD VDD VDD q1 DFFASRHQNx1_ASAP7_75t_L",
    ]
    lines += [f"Cwire{net} {net} VSS {{cwire}}" for net in ("div", "in", "out", "last", "q0", "q1")]
    lines += [f"Vc{k} c{k} 0 {{vdd}}" for k in range(10)]
    lines += [f".ic v({node})={value:.4g}" for node, value in sorted(renamed.items())]
    lines += [
        blocks.DTC_OPTIONS + " autostop",
        ".meas tran output_edge when v(out)={vdd/2} rise=1",
        f".tran 2p {blocks.dtc_static_stop(DTC_CODE):.4g} 0 2p",
        ".control",
        "run",
        "set filetype=ascii",
        f"write dtc.raw {saved}",
        # without quit, ngspice in batch mode runs a deck with .meas lines a second time
        "quit",
        ".endc",
    ]
    return "\n".join(lines)


def dtc_noise_deck(corner, row, waves, time):
    """Every inverter-driven net of the path held at its value when the row's net crosses, and
    every other net of the DTC given its value then as a .nodeset, since the operating point
    from zero found singular matrices in the DTC's loads. The mux nets between the tap buffer
    and the fine predriver stay free, since a held net on each side of an off pass gate leaves
    its inner nodes without a DC path, and their own noise is left out. Only the row's own hold
    carries the AC source, so that its conductance leaves out the drivers of the nets around it."""
    held = [dtc_names(n) for n in ["in"] + [n for n in DTC_PATH if n not in DTC_MUX]]
    counted = [dtc_names(row["net"])]
    netlist = corner.netlist.read_text()
    free = {n: float(np.interp(row["time"], time, waves[n])) for n in dtc_nodes(netlist) if n not in held}
    lines = [
        dtc_probe(netlist),
        "Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        dtc_instance(),
    ]
    lines += [f"Vc{k} c{k} 0 {{vdd}}" for k in range(10)]
    lines.append(edge_hold_lines(held, counted))
    lines += [nodeset_lines(free), ".options method=trap", ".control"]
    named_row = dict(row, net=dtc_names(row["net"]))
    lines.append(edge_noise_control([named_row], held, {n: waves[n] for n in held}, time))
    lines.append(".endc")
    return "\n".join(lines)


def representative(net):
    """The net whose noise stands for this one: the fifteen coarse stages are alike."""
    match = re.fullmatch(r"(stage|t)(\d+)", net)
    if match and int(match.group(2)) >= 1:
        return f"{match.group(1)}{DTC_STAGE_SHOWN}"
    return net


def dtc_noise(corner, name="noise_dtc"):
    """Edge jitter of the DTC's slowest code from .noise at the nets of its path, each held at
    its values when it crosses. Stage 8 stands for every coarse stage."""
    spice.simulate(corner, name, dtc_transient_deck(corner), ["output_edge"])
    raw = raw_waves(corner, name, "dtc.raw")
    time = raw["time"]
    waves = {n: raw[f"v({n})"] for n in dtc_nodes(corner.netlist.read_text())}
    path_waves = {n: waves[dtc_names(n)] for n in ["in"] + DTC_PATH}
    start = measure.edges(time, waves["in"], corner.vdd / 2, rising=True)
    start = start[start > blocks.DTC_SETTLE]
    if start.size == 0:
        raise measure.MeasurementError(f"{name}: no rising input edge")
    rows = edge_path(time, path_waves, DTC_PATH, corner.vdd, start[0])
    if not rows[-1]["rising"]:
        raise measure.MeasurementError(f"{name}: the output edge is not rising")
    rows = [row for row in rows if row["net"] not in DTC_MUX]
    shown = [row for row in rows if representative(row["net"]) == row["net"]]
    jobs = [
        (simulate_values, (corner, f"{name}_hold{k}", dtc_noise_deck(corner, row, waves, time),
                           noise_measures(["edge_0"])))
        for k, row in enumerate(shown)
    ]
    found = spice.run_many(jobs)
    index = {row["net"]: k for k, row in enumerate(shown)}
    values = {}
    for k, row in enumerate(rows):
        source = found[index[representative(row["net"])]]
        for value in ("low", "high", "capacitance", "conductance", "current"):
            values[f"edge_{k}_{value}"] = source[f"edge_0_{value}"]
    jitter, flicker = edge_jitter(rows, values)
    return jitter, flicker, {"rows": rows, "delay_s": rows[-1]["time"] - start[0]}


REFERENCE_PATH = ["ref_pad", "ref_mid", "ref"]


def reference_circuit():
    buffer = probe(loop.DRIVERS, "loop_buffer", ["mid"])
    return loop.DRIVERS + buffer + """
* 50 ohm source into the pad, squared by two inverters
Rref ref_source ref_pad {50*rscale}
Cref_pad ref_pad 0 {20f*cscale}
Xref ref_pad ref VDD 0 ref_mid loop_buffer_probe
"""


def reference_transient_deck():
    """The loop bench's reference path, loaded by the phase detector's three flop pins on ref."""
    period = 1 / REFERENCE_HZ
    saved = " ".join(f"v({n})" for n in ["ref_source"] + REFERENCE_PATH)
    return reference_circuit() + f"""
Vsupply VDD 0 {{vdd}}
Vref ref_source 0 pulse(0 {{vdd}} 100p 25p 25p {period / 2 - 25e-12:.6e} {period:.6e})
Xref_flop 0 VDD ref VDD VDD VDD ref_q DFFASRHQNx1_ASAP7_75t_L
Xtwin_flop 0 VDD ref 0 VDD VDD twin_q DFFASRHQNx1_ASAP7_75t_L
Xearly_flop 0 VDD 0 ref VDD VDD early_q DFFASRHQNx1_ASAP7_75t_L
.options method=trap
.tran 1p 400p 0 1p
.control
run
set filetype=ascii
write reference.raw {saved}
.endc
"""


def reference_noise_deck(row, held, waves, time):
    """The reference path with every net held at its value when the row's net crosses, and only
    the row's own hold carrying the AC source, so that its conductance leaves out its driver."""
    deck = reference_circuit() + "Vsupply VDD 0 {vdd}\n" + edge_hold_lines(held, [row["net"]])
    return deck + ".options method=trap\n.control\n" + edge_noise_control([row], held, waves, time) + "\n.endc\n"


def reference_noise(corner, name="noise_reference"):
    """Edge jitter of the reference path (the 50 ohm source, its pad and two inverters) from
    .noise at each net, held at its values when that net crosses on a rising edge."""
    spice.simulate(corner, name, reference_transient_deck())
    raw = raw_waves(corner, name, "reference.raw")
    time = raw["time"]
    held = ["ref_source"] + REFERENCE_PATH
    waves = {n: raw[f"v({n})"] for n in held}
    start = measure.edges(time, waves["ref_source"], corner.vdd / 2, rising=True)
    if start.size == 0:
        raise measure.MeasurementError(f"{name}: no rising source edge")
    rows = edge_path(time, waves, REFERENCE_PATH, corner.vdd, start[0])
    if not rows[-1]["rising"]:
        raise measure.MeasurementError(f"{name}: ref does not rise")
    jobs = [
        (simulate_values, (corner, f"{name}_hold{k}", reference_noise_deck(row, held, waves, time), noise_measures(["edge_0"])))
        for k, row in enumerate(rows)
    ]
    found = spice.run_many(jobs)
    values = {f"edge_{k}_{key[len('edge_0_'):]}": value for k, one in enumerate(found) for key, value in one.items()}
    jitter, flicker = edge_jitter(rows, values)
    return jitter, flicker, {"rows": rows}


def sources(corner, band, vctrl, icp_code):
    """Noise of every source of the loop at this corner, simulated here: the ring at the band
    and vctrl of the channel, the pump at its trim code with vctrl held there, the reference
    path and the DTC's slowest code. An estimate from .noise and ISF sensitivities with
    BSIM-CMG default noise parameters."""
    sensitivity = isf(corner, band, vctrl)
    vco_white, vco_flicker, vco_details = vco_noise(corner, band, vctrl, sensitivity)
    pump_white, pump_flicker, pump_details = pump_noise(corner, icp_code, vctrl)
    reference_jitter, reference_flicker, reference_details = reference_noise(corner)
    dtc_jitter, dtc_flicker, dtc_details = dtc_noise(corner)
    return NoiseSources(
        corner=corner.name,
        temperature_k=corner.temp + 273.15,
        vco_white=vco_white,
        vco_flicker=vco_flicker,
        pump_white=pump_white,
        pump_flicker=pump_flicker,
        reference_jitter=reference_jitter,
        reference_flicker=reference_flicker,
        dtc_jitter=dtc_jitter,
        dtc_flicker=dtc_flicker,
        details={"vco": vco_details, "isf": sensitivity, "pump": pump_details, "reference": reference_details,
                 "dtc": dtc_details, "band": band, "vctrl": vctrl, "icp_code": icp_code},
    )
