import shutil
import subprocess
from pathlib import Path

from benches.spice import ROOT, SimulationError

RTL = [
    ROOT / "rtl" / name
    for name in [
        "synchroniser.sv", "band_search.sv", "frac_accum.sv", "dtc_lms.sv", "icp_trim.sv",
        "lock_detect.sv", "regs.sv", "sequencer.sv", "pll_logic.sv",
    ]
]
LOOP_TOP = ROOT / "benches" / "loop_top.sv"
SETTLE_TOP = ROOT / "benches" / "behavioural" / "settle_top.sv"
MMD = ROOT / "benches" / "behavioural" / "mmd.v"

BAND_NETS = [f"band{bit}" for bit in range(4, -1, -1)]
ICP_NETS = [f"icp{bit}" for bit in range(2, -1, -1)]
FORCE_NETS = ["force1", "force0"]
MODULUS_NETS = ["m3", "m2", "m1", "m0"]
CODE_NETS = [f"c{bit}" for bit in range(9, -1, -1)]
TRIM_NETS = [f"trim{bit}" for bit in range(4, -1, -1)]
STATUS_NETS = ["lock", "cal_fail"]

# nets that the logic reads, in the wrapper's port order; the behavioural oscillator's clock is digital
LOOP_INPUTS = ["ref", "div", "last", "early", "in_window", "logic_rst_n"]
SETTLE_INPUTS = ["iclk", "ref", "last", "early", "in_window", "logic_rst_n"]
SETTLE_CLOCK = "iclk"

# nets that the logic drives, in the wrapper's port order, each bus from its top bit down
LOOP_OUTPUTS = BAND_NETS + ICP_NETS + FORCE_NETS + MODULUS_NETS + CODE_NETS + TRIM_NETS + STATUS_NETS
SETTLE_OUTPUTS = ["div"] + BAND_NETS + ICP_NETS + FORCE_NETS + CODE_NETS + TRIM_NETS + STATUS_NETS
# the settling deck's oscillator is behavioural, so nothing there reads the band bits
SETTLE_UNREAD = BAND_NETS + STATUS_NETS

LIMITS = {
    "n_int": (6, 9),
    "frac": (0, 65535),
    "band_preset": (0, 31),
    "icp_preset": (0, 7),
    "gain_preset": (1, 1023),
    "coarse_preset": (1, 63),
    "trim_preset": (0, 31),
}
# mid code of the early flop's trim, the register's reset value
TRIM_PRESET = 16


def preset_words(n_int, frac, band, icp, gain, coarse_step, trim=TRIM_PRESET):
    """The wrapper's parameters, which it writes into the channel and preset registers."""
    words = {
        "n_int": n_int,
        "frac": frac,
        "band_preset": band,
        "icp_preset": icp,
        "gain_preset": gain,
        "coarse_preset": coarse_step,
        "trim_preset": trim,
    }
    for name, value in words.items():
        low, high = LIMITS[name]
        if int(value) != value or not low <= value <= high:
            raise ValueError(f"{name} = {value} is outside {low} to {high}")
    return {name: int(value) for name, value in words.items()}


def compile_image(folder, top, sources, parameters):
    """Compile a logic wrapper into folder/top.vvp with its parameters set."""
    if shutil.which("iverilog") is None:
        raise SimulationError("iverilog is not on the path")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    command += [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    command += [str(source) for source in sources]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "iverilog.log").write_text(result.stdout)
    if result.returncode != 0 or not image.is_file():
        raise SimulationError(f"iverilog failed: {result.stdout.strip()}")
    return image


def bridge_lines(name, image, inputs, outputs, digital=(), unread=(), inverted=False, suffix="_logic", delay=20e-12,
                 irreversible=1):
    """SPICE lines that run an Icarus image in d_cosim, reading the nets in inputs (analog nets
    through a bridge, those in digital as they are) and driving a net named with suffix beside
    each net in outputs but those in unread, which stay digital. An inverted bridge drives the
    complement, for an output cell's inverter to restore.

    The image is named relative to the deck's folder, because ngspice lowers the case of the
    netlist. Every d_cosim instance in a deck needs its own irreversible number, and only one
    of them can be an Icarus image."""
    analog = [net for net in inputs if net not in digital]
    digital_in = [net if net in digital else f"{net}_digital" for net in inputs]
    digital_out = [f"{name}_{net}" for net in outputs]
    bridged = [net for net in outputs if net not in unread]
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    return "\n".join(
        [
            f".model {name}_input adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12",
            f".model {name}_output dac_bridge out_low={low} out_high={high} out_undef={{vdd/2}} t_rise=15p t_fall=15p",
            f'.model {name}_cosim d_cosim simulation="ivlng" sim_args=["{Path(image).name}"] delay={delay:.6g} irreversible={irreversible}',
            f"a{name}_input [{' '.join(analog)}] [{' '.join(f'{net}_digital' for net in analog)}] {name}_input",
            f"a{name} [{' '.join(digital_in)}] [{' '.join(digital_out)}] {name}_cosim",
            f"a{name}_output [{' '.join(f'{name}_{net}' for net in bridged)}] [{' '.join(net + suffix for net in bridged)}] {name}_output",
        ]
    ) + "\n"


def logic_lines(folder, words, name="logic", inverted=True):
    """The product's logic top in its preset start, between the transistor loop's nets.

    folder must be the deck's own run folder."""
    image = compile_image(folder, "loop_top", [LOOP_TOP] + RTL, words)
    return bridge_lines(name, image, LOOP_INPUTS, LOOP_OUTPUTS, inverted=inverted)


def settle_lines(folder, words, mmd_delay, name="logic"):
    """The product's logic top and the behavioural divider in one Icarus image, for the settling
    deck, since ngspice runs one Icarus design a process."""
    parameters = {**words, "delay_ps": f"{mmd_delay * 1e12:.3f}"}
    image = compile_image(folder, "settle_top", [SETTLE_TOP] + RTL + [MMD], parameters)
    return bridge_lines(
        name, image, SETTLE_INPUTS, SETTLE_OUTPUTS, digital=[SETTLE_CLOCK], unread=SETTLE_UNREAD, inverted=True
    )
