import shutil
import subprocess
from pathlib import Path

from benches.spice import ROOT, SimulationError

SOURCES = [ROOT / "benches" / "loop_logic.sv", ROOT / "rtl" / "frac_accum.sv"]
MODULUS_NETS = ["m3", "m2", "m1", "m0"]
CODE_NETS = [f"c{bit}" for bit in range(9, -1, -1)]
LIMITS = {"n_int": (6, 9), "frac": (0, 65535), "gain": (0, 1023), "coarse_step": (0, 63)}


def compile_logic(folder, n_int, frac, gain, coarse_step):
    """Compile the loop logic for one channel into folder/loop_logic.vvp."""
    settings = {"n_int": n_int, "frac": frac, "gain": gain, "coarse_step": coarse_step}
    for name, value in settings.items():
        low, high = LIMITS[name]
        if int(value) != value or not low <= value <= high:
            raise ValueError(f"{name} = {value} is outside {low} to {high}")
    if shutil.which("iverilog") is None:
        raise SimulationError("iverilog is not on the path")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "loop_logic.vvp"
    command = ["iverilog", "-g2012", "-s", "loop_logic", "-o", str(image)]
    command += [f"-Ploop_logic.{name}={int(value)}" for name, value in settings.items()]
    # loop_logic.sv goes first so that its timescale covers the accumulator
    command += [str(source) for source in SOURCES]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "iverilog.log").write_text(result.stdout)
    if result.returncode != 0 or not image.is_file():
        raise SimulationError(f"iverilog failed: {result.stdout.strip()}")
    return image


def logic_lines(
    folder,
    n_int,
    frac,
    gain,
    coarse_step,
    clk="last",
    rst_n="rst_n",
    modulus=MODULUS_NETS,
    code=CODE_NETS,
    name="logic",
    delay=20e-12,
    irreversible=1,
):
    """SPICE lines that run the loop logic in d_cosim between analog nets.

    folder must be the deck's own run folder: ngspice lowers the case of the netlist, so the
    image is named relative to the folder, never by its absolute path.

    modulus and code list their nets from the most significant bit down. Every
    d_cosim instance in a deck needs its own irreversible number, and only one of
    them can be an Icarus image."""
    if len(modulus) != 4 or len(code) != 10:
        raise ValueError("modulus needs 4 nets and code 10")
    image = compile_logic(folder, n_int, frac, gain, coarse_step)
    outputs = [f"{name}_{net}" for net in list(modulus) + list(code)]
    return "\n".join(
        [
            f".model {name}_input adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12",
            f".model {name}_output dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=15p t_fall=15p",
            f'.model {name}_cosim d_cosim simulation="ivlng" sim_args=["{image.name}"] delay={delay:.6g} irreversible={irreversible}',
            f"a{name}_input [{clk} {rst_n}] [{name}_clk {name}_rst_n] {name}_input",
            f"a{name} [{name}_clk {name}_rst_n] [{' '.join(outputs)}] {name}_cosim",
            f"a{name}_output [{' '.join(outputs)}] [{' '.join(list(modulus) + list(code))}] {name}_output",
        ]
    ) + "\n"
