import dataclasses

import numpy as np
import pytest

from benches import cosim, measure, spice
from benches.spice import ROOT, SimulationError
from test_frac_accum import read_case

PERIOD = 4e-9
CYCLES = 20
PRESETS = dict(band=5, icp=3, trim=11)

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
Nreset_n2 logic_rst_n reset_mid VSS VSS nmos_lvt l=20n nfin=2
Nreset_p2 logic_rst_n reset_mid VDD VDD pmos_lvt l=20n nfin=3
Cclock_mid clock_mid VSS {cwire}
Creset_mid reset_mid VSS {cwire}
Clast last VSS {0.3f*cscale}
Creset logic_rst_n VSS {0.3f*cscale}
* ref and div follow the clock, early is held low and in_window high, each by an inverter
Xref_buffer last ref VDD VSS pair
Xdiv_buffer last div VDD VSS pair
Nearly_n early VDD VSS VSS nmos_lvt l=20n nfin=2
Nearly_p early VDD VDD VDD pmos_lvt l=20n nfin=3
Nwindow_n in_window VSS VSS VSS nmos_lvt l=20n nfin=2
Nwindow_p in_window VSS VDD VDD pmos_lvt l=20n nfin=3
Cearly early VSS {cwire}
Cwindow in_window VSS {cwire}
.subckt pair a y VDD VSS
Nn1 mid a VSS VSS nmos_lvt l=20n nfin=2
Np1 mid a VDD VDD pmos_lvt l=20n nfin=3
Nn2 y mid VSS VSS nmos_lvt l=20n nfin=2
Np2 y mid VDD VDD pmos_lvt l=20n nfin=3
Cmid mid VSS {cwire}
Cy y VSS {cwire}
.ends pair
"""

# one minimum inverter on each logic output, which restores the inverted bridge's level
LOAD = """Nload_n_{net} load_{net} {net} VSS VSS nmos_lvt l=20n nfin=1
Nload_p_{net} load_{net} {net} VDD VDD pmos_lvt l=20n nfin=1
Cload_{net} load_{net} VSS {{cwire}}
"""


def run_deck(name, words):
    corner = spice.local_corner("tt", folder=ROOT / "build" / "logic" / "cosim" / "tt")
    # the deck needs no block from circuits/, so it does not include them
    netlist = corner.folder / "no_cells.spice"
    netlist.write_text("* no cells\n")
    corner = dataclasses.replace(corner, netlist=netlist)
    folder = corner.folder / name
    nets = cosim.LOOP_OUTPUTS
    body = (
        DRIVER
        + cosim.logic_lines(folder, words)
        + "".join(LOAD.format(net=f"{net}_logic") for net in nets)
        # SPARSE meets a zero pivot at a BSIM-CMG thermal node in this deck's operating point, KLU does not
        + ".options method=trap klu\n"
        + ".control\nset filetype=ascii\n"
        + f"tran 2p {2e-9 + (CYCLES - 0.5) * PERIOD:.4g} 0 5p\n"
        + "write logic.raw v(last) " + " ".join(f"v(load_{net}_logic)" for net in nets) + "\n"
        + ".endc\n"
    )
    spice.simulate(corner, name, body)
    data = spice.read_raw(folder / "logic.raw")
    return {**data, **{f"v({net}_logic)": data[f"v(load_{net}_logic)"] for net in nets}}


def bus_value(data, nets, time, vdd, suffix="_logic"):
    value = 0
    for net in nets:
        level = np.interp(time, data["time"], data[f"v({net}{suffix})"])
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
    words = cosim.preset_words(settings["n_int"], settings["frac"], gain=first["gain"], coarse_step=first["coarse_step"], **PRESETS)
    data = run_deck("cosim_9p6", words)
    return rows, data


def test_logic_follows_9p6_in_ngspice(channel_9p6):
    rows, data = channel_9p6
    got = sequence(data, 0.7)
    wanted = [(row["modulus"], row["code"]) for row in rows]
    assert len(got) == CYCLES
    assert got == wanted


STATUS = {
    "band": cosim.BAND_NETS, "icp": cosim.ICP_NETS, "force": cosim.FORCE_NETS, "modulus": cosim.MODULUS_NETS,
    "code": cosim.CODE_NETS, "trim": cosim.TRIM_NETS, "status": cosim.STATUS_NETS,
}


def outputs_at(data, time):
    return {name: bus_value(data, nets, time, 0.7) for name, nets in STATUS.items()}


def test_outputs_held_in_reset(channel_9p6):
    rows, data = channel_9p6
    # the register block's reset values, with the pump forced to mid-window
    assert outputs_at(data, 0.4e-9) == dict(band=16, icp=0, force=2, modulus=8, code=0, trim=16, status=0)


def test_presets_out_before_the_first_clock(channel_9p6):
    rows, data = channel_9p6
    wanted = dict(band=5, icp=3, force=0, modulus=9, code=0, trim=11, status=0)
    assert outputs_at(data, 1.9e-9) == wanted


def test_presets_held_while_running(channel_9p6):
    rows, data = channel_9p6
    rising = measure.edges(data["time"], data["v(last)"], 0.35)
    for t in rising:
        got = outputs_at(data, t + 1e-9)
        assert (got["band"], got["icp"], got["force"], got["status"]) == (5, 3, 0, 0), (t, got)


def test_floating_output_fails():
    data = {"time": np.array([0.0, 1e-9]), "v(m3_logic)": np.array([0.35, 0.35])}
    with pytest.raises(measure.MeasurementError):
        bus_value(data, ["m3"], 0.5e-9, 0.7)


def test_preset_words_known_answer():
    words = cosim.preset_words(9, 39322, 4, 3, 230, 33)
    assert words == dict(n_int=9, frac=39322, band_preset=4, icp_preset=3, gain_preset=230, coarse_preset=33, trim_preset=16)
    assert cosim.preset_words(6, 0, 0, 0, 1, 1, 0)["trim_preset"] == 0


@pytest.mark.parametrize(
    "setting",
    [dict(n_int=5), dict(n_int=10), dict(frac=65536), dict(frac=-1), dict(band=32), dict(icp=8), dict(gain=0),
     dict(gain=1024), dict(coarse_step=0), dict(coarse_step=64), dict(trim=32), dict(gain=2.5)],
)
def test_settings_out_of_range_fail(setting):
    values = dict(n_int=9, frac=39322, band=4, icp=3, gain=417, coarse_step=40) | setting
    with pytest.raises(ValueError):
        cosim.preset_words(**values)


def test_missing_compiler_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError):
        cosim.compile_image(tmp_path, "loop_top", [cosim.LOOP_TOP] + cosim.RTL, cosim.preset_words(9, 39322, 4, 3, 417, 40))


def test_broken_source_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module loop_top (input logic a;\n")
    with pytest.raises(SimulationError):
        cosim.compile_image(tmp_path, "loop_top", [broken], {})
