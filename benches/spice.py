import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from benches import cores

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
OSDI = PDK / "models" / "osdi" / "bsimcmg.osdi"
LIMITS = ROOT / "signoff" / "daedal_quad.limits.toml"
DECKS = ROOT / "benches" / "decks"
BLOCKS = ["bias", "pfd", "cp", "loop_filter", "vco", "div2", "buffer", "mmd", "dtc", "clock_dummy", "monitor_fe"]
KIT_CELLS = ["DFFASRHQNx1_ASAP7_75t_L"]

# The default chgtol of 1e-14 C is far above an ASAP7 node's charge, so the
# truncation error never limits the step. The step grows to the deck's largest,
# a step across an edge fails Newton, and the retries fail at every shorter step.
# A 1e-16 C floor with trtol=1 keeps the error check active on fF nodes.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}
option chgtol=1e-16 trtol=1
"""

ERROR_PATTERNS = [
    re.compile(p, re.I)
    for p in (
        r"^error",
        r"\berror:",
        r"timestep too small",
        r"^error.*singular matrix",
        r"simulation interrupted",
        r"simulation\(s\) aborted",
        r"doanalyses:",
        r"measure .* failed",
        r"could not find",
        r"unknown (?:subckt|model|parameter)",
        r"no such vector",
        r"is not available or has zero length",
        r"unable to open input file",
        r"mismatched xspice/co-simulator",
    )
]


SEED_OPTION = re.compile(r"^\.options?\s+seed\s*=", re.I)


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rscale: float
    cscale: float
    cwire: float
    header: Path
    netlist: Path
    folder: Path
    seed: int | None = None


def corner_from_env():
    """The corner that signoff hands a command bench."""
    needed = ["SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [k for k in needed if not os.environ.get(k)]
    if missing:
        raise SimulationError("not run by signoff: missing " + ", ".join(missing))
    env = os.environ
    seed = env.get("SIGNOFF_SEED") or None
    return Corner(
        name=env["SIGNOFF_CORNER"],
        process=env["SIGNOFF_PROCESS"],
        vdd=float(env["SIGNOFF_VDD"]),
        temp=float(env["SIGNOFF_TEMP"]),
        rscale=float(env["SIGNOFF_RSCALE"]),
        cscale=float(env["SIGNOFF_CSCALE"]),
        cwire=float(env["SIGNOFF_CWIRE"]),
        header=Path(env["SIGNOFF_HEADER"]),
        netlist=Path(env["SIGNOFF_NETLIST"]),
        folder=Path(env["SIGNOFF_DIR"]),
        seed=int(seed) if seed else None,
    )


def kit_cell_netlist(names):
    """Kit cells from the kit's .sp, with device names moved to the OSDI prefix."""
    text = (PDK / "netlist" / "asap7sc7p5t_28_L.sp").read_text()
    wanted = set(names)
    out = []
    keep = False
    depth_names = set()
    lines = text.splitlines()
    # a kit cell's parasitic subcircuits are named PM_<cell>%net and precede it
    for line in lines:
        head = line.split()
        if head and head[0].lower() == ".subckt":
            cell = head[1]
            base = cell[3:].split("%")[0] if cell.startswith("PM_") else cell
            keep = base in wanted
            if keep:
                depth_names.add(cell)
        if keep:
            if line[:1] in ("M", "m"):
                line = "N" + re.sub(r"\s[Ww]=\S+", "", line)
            out.append(line)
        if head and head[0].lower() == ".ends":
            keep = False
    return "\n".join(out) + "\n"


def local_corner(name="tt", folder=None, cwire=None):
    """A corner built from the locked limits, for design work outside signoff."""
    limits = tomllib.loads(LIMITS.read_text())
    corner = next(c for c in limits["corner"] if c["name"] == name)
    params = dict(corner["params"])
    if cwire is not None:
        params["cwire"] = cwire
    folder = Path(folder or ROOT / "build" / "local" / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(
        f"* {name}\n"
        f".include {PDK}/models/ngspice/7nm_{corner['process'].upper()}.pm\n"
        ".option seed=1\n"
        f".temp {corner['temp']}\n"
        f".param vdd={corner['vdd']}\n"
        + "".join(f".param {k}={v}\n" for k, v in params.items())
    )
    netlist = folder / "cells.spice"
    netlist.write_text(
        "".join((ROOT / "circuits" / f"{b}.sp").read_text() for b in BLOCKS if (ROOT / "circuits" / f"{b}.sp").exists())
        + kit_cell_netlist(KIT_CELLS)
    )
    return Corner(
        name=name,
        process=corner["process"],
        vdd=corner["vdd"],
        temp=corner["temp"],
        rscale=params["rscale"],
        cscale=params["cscale"],
        cwire=params["cwire"],
        header=header,
        netlist=netlist,
        folder=folder,
    )


def nominal_wires(corner):
    """True when the corner carries the locked limits' own wire load."""
    limits = tomllib.loads(LIMITS.read_text())
    found = next((c for c in limits["corner"] if c["name"] == corner.name), None)
    if found is None:
        raise SimulationError(f"corner {corner.name} is not in the limits")
    return math.isclose(corner.cwire, found["params"]["cwire"], rel_tol=1e-6)


def corner():
    if os.environ.get("SIGNOFF_DIR"):
        return corner_from_env()
    return local_corner(os.environ.get("DAEDAL_CORNER", "tt"), folder=os.environ.get("DAEDAL_RUN_DIR"))


def simulate(corner, name, body, measures=(), extra_init=""):
    """Run one deck in its own folder and return its measured values.

    body holds the circuit and analysis lines; measures names every .meas or
    print result that must be present. Any ngspice error, abort, failed
    measure or missing value raises SimulationError."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI) + extra_init)
    deck = folder / "deck.sp"
    deck.write_text(
        f"{name}\n.include {corner.header}\n.include {corner.netlist}\n{body}\n.end\n"
    )
    return run_ngspice(folder, deck, measures, name)


def run_ngspice(folder, deck, measures, name):
    log = folder / "run.log"
    with cores.core():
        result = subprocess.run(
            ["ngspice", "-b", str(deck)],
            cwd=folder,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            env={**os.environ, "HOME": str(folder)},
        )
    log.write_text(result.stdout)
    return parse_log(result.stdout, measures, name, result.returncode)


def run_deck(corner, name, deck, params=None, measures=(), seed=None):
    """Run the plain deck benches/decks/DECK.sp in its own folder and return its measured values.

    The deck includes corner.spice, which by hand is the typical corner beside it. Here it is
    written into the run folder, where ngspice looks first, with the corner's header and cells,
    the mismatch seed and the parameters set over the deck's own defaults."""
    path = DECKS / f"{deck}.sp"
    if not path.is_file():
        raise SimulationError(f"{name}: no deck {path}")
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=OSDI))
    if seed is None:
        lines = [f".include {corner.header}"]
    else:
        # ngspice keeps the first seed option it reads, so the header's own one is left out
        lines = [line for line in corner.header.read_text().splitlines() if not SEED_OPTION.match(line.strip())]
        lines.append(f".option seed={int(seed)}")
    lines.append(f".include {corner.netlist}")
    lines += [f".param {key}={value}" for key, value in (params or {}).items()]
    (folder / "corner.spice").write_text("\n".join(lines) + "\n")
    return run_ngspice(folder, path, measures, name)


def parse_log(text, measures, name, returncode=0):
    for line in text.splitlines():
        for pattern in ERROR_PATTERNS:
            if pattern.search(line.strip()):
                raise SimulationError(f"{name}: {line.strip()}")
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {returncode}")
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.\[\]@()]*)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    missing = [m for m in measures if m.lower() not in values]
    if missing:
        raise SimulationError(f"{name}: no value for {', '.join(missing)}")
    return values


def run_many(jobs, workers=None):
    """Run (function, args) pairs side by side, one ngspice thread each. Each simulation waits
    for one of the bench's own cores, so the workers may outnumber them."""
    workers = workers or max(len(jobs), 1)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(fn, *args) for fn, args in jobs]
        return [f.result() for f in futures]


def read_raw(path):
    """Read an ngspice ascii raw file into a dict of numpy arrays."""
    import numpy as np

    lines = Path(path).read_text().splitlines()
    names = []
    count = None
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("No. Points:"):
            count = int(line.split(":")[1])
        if line.startswith("Variables:"):
            index += 1
            while not lines[index].startswith("Values:"):
                parts = lines[index].split()
                names.append(parts[1].lower())
                index += 1
            break
        index += 1
    if count is None or not names:
        raise SimulationError(f"{path}: not an ascii raw file")
    data = []
    index += 1
    tokens = " ".join(lines[index:]).split()
    width = len(names) + 1
    if len(tokens) < count * width:
        raise SimulationError(f"{path}: raw file cut short")
    table = np.array(tokens[: count * width], dtype=object).reshape(count, width)[:, 1:]
    data = table.astype(float)
    return {n: data[:, i] for i, n in enumerate(names)}
