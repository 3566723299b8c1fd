import dataclasses

import numpy as np
import pytest

from benches import cosim, measure, spice
from benches.spice import ROOT, SimulationError
from test_frac_accum import read_case

PERIOD = 4e-9
CYCLES = 20

DRIVER = """VDD VDD 0 {vdd}
VSS VSS 0 0
Vclock clock_source 0 PULSE(0 {vdd} 2n 20p 20p 1.98n 4n)
Vreset reset_source 0 PWL(0 0 0.5n 0 0.52n {vdd})
* clock and reset through two inverters each
Nclock_n1 clock_mid clock_source VSS VSS nmos_lvt l=20n nfin=2
Nclock_p1 clock_mid clock_source VDD VDD pmos_lvt l=20n nfin=3
Nclock_n2 last clock_mid VSS VSS nmos_lvt l=20n nfin=2
Nclock_p2 last clock_mid VDD VDD pmos_lvt l=20n nfin=3
Nreset_n1 reset_mid reset_source VSS VSS nmos_lvt l=20n nfin=2
Nreset_p1 reset_mid reset_source VDD VDD pmos_lvt l=20n nfin=3
Nreset_n2 rst_n reset_mid VSS VSS nmos_lvt l=20n nfin=2
Nreset_p2 rst_n reset_mid VDD VDD pmos_lvt l=20n nfin=3
Cclock_mid clock_mid VSS {cwire}
Creset_mid reset_mid VSS {cwire}
Clast last VSS {0.3f*cscale}
Creset rst_n VSS {0.3f*cscale}
"""

# one minimum inverter on each logic output
LOAD = """Nload_n_{net} load_{net} {net} VSS VSS nmos_lvt l=20n nfin=1
Nload_p_{net} load_{net} {net} VDD VDD pmos_lvt l=20n nfin=1
Cload_{net} load_{net} VSS {{cwire}}
"""


def run_deck(name, n_int, frac, gain, coarse_step):
    corner = spice.local_corner("tt", folder=ROOT / "build" / "logic" / "cosim" / "tt")
    # the deck needs no block from circuits/, so it does not include them
    netlist = corner.folder / "no_cells.spice"
    netlist.write_text("* no cells\n")
    corner = dataclasses.replace(corner, netlist=netlist)
    folder = corner.folder / name
    nets = cosim.MODULUS_NETS + cosim.CODE_NETS
    body = (
        DRIVER
        + cosim.logic_lines(folder, n_int, frac, gain, coarse_step)
        + "".join(LOAD.format(net=net) for net in nets)
        # SPARSE meets a zero pivot at a BSIM-CMG thermal node in this deck's operating point, KLU does not
        + ".options method=trap klu\n"
        + ".control\nset filetype=ascii\n"
        + f"tran 2p {2e-9 + (CYCLES - 0.5) * PERIOD:.4g} 0 5p\n"
        + "write logic.raw v(last) " + " ".join(f"v({net})" for net in nets) + "\n"
        + ".endc\n"
    )
    spice.simulate(corner, name, body)
    return spice.read_raw(folder / "logic.raw")


def bus_value(data, nets, time, vdd):
    value = 0
    for net in nets:
        level = np.interp(time, data["time"], data[f"v({net})"])
        if abs(level - vdd / 2) < 0.4 * vdd:
            raise measure.MeasurementError(f"{net} is at {level:.3f} V at {time:.3e} s")
        value = 2 * value + int(level > vdd / 2)
    return value


def sequence(data, vdd, settle=1e-9):
    """Modulus and code a settle time after each rising clock edge."""
    rising = measure.edges(data["time"], data["v(last)"], vdd / 2)
    return [
        (bus_value(data, cosim.MODULUS_NETS, t + settle, vdd), bus_value(data, cosim.CODE_NETS, t + settle, vdd))
        for t in rising
    ]


@pytest.fixture(scope="module")
def channel_9p6():
    settings, rows = read_case(ROOT / "tests" / "cases" / "cosim_9p6.txt")
    first = rows[0]
    data = run_deck("cosim_9p6", settings["n_int"], settings["frac"], first["gain"], first["coarse_step"])
    return rows, data


def test_logic_follows_9p6_in_ngspice(channel_9p6):
    rows, data = channel_9p6
    got = sequence(data, 0.7)
    wanted = [(row["modulus"], row["code"]) for row in rows]
    assert len(got) == CYCLES
    assert got == wanted


def test_outputs_held_in_reset(channel_9p6):
    rows, data = channel_9p6
    assert bus_value(data, cosim.MODULUS_NETS, 0.4e-9, 0.7) == 9
    assert bus_value(data, cosim.CODE_NETS, 0.4e-9, 0.7) == 0
    assert bus_value(data, cosim.CODE_NETS, 1.9e-9, 0.7) == 0


def test_floating_output_fails():
    data = {"time": np.array([0.0, 1e-9]), "v(m3)": np.array([0.35, 0.35])}
    with pytest.raises(measure.MeasurementError):
        bus_value(data, ["m3"], 0.5e-9, 0.7)


@pytest.mark.parametrize("setting", [dict(n_int=5), dict(frac=65536), dict(gain=1024), dict(coarse_step=64), dict(gain=2.5)])
def test_settings_out_of_range_fail(tmp_path, setting):
    values = dict(n_int=9, frac=39322, gain=417, coarse_step=40) | setting
    with pytest.raises(ValueError):
        cosim.compile_logic(tmp_path, **values)


def test_missing_compiler_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError):
        cosim.compile_logic(tmp_path, 9, 39322, 417, 40)
