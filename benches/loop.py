import math
import subprocess
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm

from benches import cosim, dtc, measure, mmd_check, spice, vco
from benches.behavioural import oscillator
from benches.spice import SimulationError

REFERENCE_HZ = 250e6
RATIO = 9.6
N_INT = 9
FRAC = round(0.6 * 65536)
CROSSOVER_HZ = 1.7e6
FILTER_R = 4e3
FILTER_C1 = 90e-12
FILTER_C2 = 4.5e-12
ICP_UNIT = 16e-6
ICP_STEP = 1.155
SETTLING_START_PS = 120.0
SETTLING_CYCLES = 36
LOCKED_OFFSET_PS = 40.0
LOCKED_CYCLES = 10
BAND_BITS = 5
# largest time steps tried in turn; ASAP7 decks can stall on a longer step
STEPS = (3e-12, 2e-12, 1e-12)
CODE_BITS = [f"c{bit}" for bit in range(9, -1, -1)]
MODULUS_BITS = ["m3", "m2", "m1", "m0"]

DRIVERS = """
.subckt loop_driver a y VDD VSS
* 4 and 3 fins: a logic output or a pad receiver
Np y a VDD VDD pmos_lvt l=20n nfin=4
Nn y a VSS VSS nmos_lvt l=20n nfin=3
Cw y VSS {cwire}
.ends loop_driver
.subckt loop_buffer a y VDD VSS
X1 a mid VDD VSS loop_driver
X2 mid y VDD VSS loop_driver
Cw mid VSS {cwire}
.ends loop_buffer
"""


@dataclass
class Preset:
    band: int
    vctrl: float
    table: list
    k_f: float
    icp_code: int
    icp: float
    gain: int
    coarse_step: int
    lsb_ps: float
    mmd_delay_ps: float


def band_lines(band):
    return "".join(
        f"Vband{bit} band{bit} 0 {{{'vdd' if band >> bit & 1 else 0}}}\n" for bit in range(BAND_BITS)
    )


def icp_lines(code):
    return "".join(f"Vicp{bit} icp{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}\n" for bit in range(3))


def choose_band(corner, target_hz):
    """Binary search at mid-window as the band search does, then the nearer neighbour."""
    vmid = corner.vdd / 2
    low, high = 0, 2**BAND_BITS - 1
    seen = {}

    def f_i(band):
        if band not in seen:
            seen[band] = vco.frequency(corner, band, vmid)[0] / 2
        return seen[band]

    while low < high:
        middle = (low + high) // 2
        if f_i(middle) > target_hz:
            low = middle + 1
        else:
            high = middle
    candidates = [b for b in (low - 1, low) if 0 <= b < 2**BAND_BITS]
    return min(candidates, key=lambda b: abs(f_i(b) - target_hz))


def dtc_scale(corner):
    """Fine step and coarse step of the DTC at this corner, from four static codes."""
    codes = [0, 63, 15 * 64]
    results = dict(spice.run_many([(dtc.run_static, (corner, code, dtc.static_stop(code))) for code in codes]))
    delay = {code: results[code]["delay"] * 1e12 for code in codes}
    lsb = (delay[63] - delay[0]) / 63
    coarse = (delay[15 * 64] - delay[0]) / 15
    if not (lsb > 0 and coarse > 0):
        raise SimulationError(f"dtc delays do not rise with the code: {delay}")
    return lsb, coarse


def presets(corner):
    f_target = RATIO * REFERENCE_HZ
    band = choose_band(corner, f_target)
    controls = np.linspace(0.2, corner.vdd - 0.2, 5)
    results = spice.run_many([(vco.frequency, (corner, band, float(v))) for v in controls])
    table = [(float(v), r[0] / 2) for v, r in zip(controls, results)]
    freqs = np.array([f for _, f in table])
    if not (freqs[0] <= f_target <= freqs[-1]):
        raise SimulationError(
            f"band {band} spans {freqs[0] / 1e9:.4f} to {freqs[-1] / 1e9:.4f} GHz and misses {f_target / 1e9} GHz"
        )
    vctrl = float(np.interp(f_target, freqs, controls))
    slope = np.gradient(freqs, controls)
    k_f = float(np.interp(vctrl, controls, slope) / f_target)
    icp_target = 2 * math.pi * CROSSOVER_HZ / (FILTER_R * corner.rscale * k_f * REFERENCE_HZ)
    icp_code = int(min(7, max(0, round(math.log(icp_target / ICP_UNIT) / math.log(ICP_STEP)))))
    icp = ICP_UNIT * ICP_STEP**icp_code
    lsb_ps, coarse_ps = dtc_scale(corner)
    gain = int(round(1e12 / f_target / lsb_ps))
    coarse_step = int(round(coarse_ps / lsb_ps))
    if not (0 < gain <= 1023 and 0 < coarse_step <= 63):
        raise SimulationError(f"dtc gain {gain} or coarse step {coarse_step} out of the logic's range")
    mmd_delay_ps = mmd_delay(corner, f_target)
    return Preset(band, vctrl, table, k_f, icp_code, icp, gain, coarse_step, lsb_ps, mmd_delay_ps)


def mmd_delay(corner, frequency):
    """Clock-to-div delay of the transistor MMD at this corner, for its behavioural twin."""
    period = 1 / frequency
    stop = mmd_check.RESET_RELEASE + (2 * N_INT + 2) * period
    time, clock, _, div, _ = mmd_check.simulate(corner, "mmd_delay", frequency, [N_INT], [], stop)
    level = corner.vdd / 2
    rises = measure.edges(time, div, level)
    rises = rises[rises > mmd_check.RESET_RELEASE]
    cycles = mmd_check.div_cycles(
        measure.edges(time, clock, level), rises, measure.edges(time, div, level, rising=False)
    )
    if not cycles or any(c["clocks"] != N_INT for c in cycles):
        raise SimulationError(f"mmd at modulus {N_INT} gave {[c['clocks'] for c in cycles]} clocks")
    return float(np.median([c["delay"] for c in cycles]) * 1e12)


def common_lines(corner, preset, reference_first, pfd_release, vctrl, integ):
    period = 1 / REFERENCE_HZ
    return f"""
Vsupply VDD 0 {{vdd}}
Vref ref_source 0 pulse(0 {{vdd}} {reference_first:.6e} 25p 25p {period / 2 - 25e-12:.6e} {period:.6e})
* 50 ohm source into the pad, squared by two inverters
Rref ref_source ref_pad {{50*rscale}}
Cref_pad ref_pad 0 {{20f*cscale}}
Xref ref_pad ref VDD 0 loop_buffer
Ven en 0 {{vdd}}
Vreset rst_n 0 pwl(0 0 0.3n 0 0.32n {{vdd}})
Vpfd_reset pfd_rst_n 0 pwl(0 0 {pfd_release:.6e} 0 {pfd_release + 20e-12:.6e} {{vdd}})
Vforce0 force0 0 0
Vforce1 force1 0 0
{icp_lines(preset.icp_code)}
Xbias en ibp_cp ibn_vco ibn_dtc ibn_smp vmid vlo vhi VDD 0 bias
Xpfd ref fb pfd_rst_n up dn early in_window VDD 0 pfd
Xcp up dn icp0 icp1 icp2 ibp_cp vctrl force0 force1 vmid vlo vhi VDD 0 cp
Xfilter vctrl VDD 0 loop_filter
* the logic's clock and flag inputs, and the bias users' diodes
Xlast_load last last_clock VDD 0 loop_buffer
Xearly_load early early_logic VDD 0 loop_driver
Xwindow_load in_window window_logic VDD 0 loop_driver
Clast last 0 {{cwire}}
Nibn_vco ibn_vco ibn_vco VDD VDD pmos_lvt l=40n nfin=4
Nibn_dtc ibn_dtc ibn_dtc VDD VDD pmos_lvt l=40n nfin=4
Nibn_smp ibn_smp ibn_smp VDD VDD pmos_lvt l=40n nfin=4
.ic v(vctrl)={vctrl:.6f} v(xfilter.integ)={integ:.6f}
.options method=trap klu
"""


def buffered_outputs(nets, suffix="_logic"):
    """Each logic output drives its pin through two transistor inverters."""
    return "".join(f"Xbuffer_{net} {net}{suffix} {net} VDD 0 loop_buffer\n" for net in nets)


def settling_deck(corner, preset, folder, reference_first, pfd_release, stop, vctrl=None, integ=None, step=STEPS[0]):
    image = compile_settle_logic(folder, preset)
    vctrl = preset.vctrl if vctrl is None else vctrl
    integ = preset.vctrl if integ is None else integ
    phase_lines = oscillator.oscillator_lines(preset.table, vctrl="vctrl", clock="iclk")
    digital = " ".join(n + "_digital" for n in ["div"] + CODE_BITS)
    analog = " ".join(n + "_logic" for n in ["div"] + CODE_BITS)
    return DRIVERS + common_lines(corner, preset, reference_first, pfd_release, vctrl, integ) + phase_lines + f"""
.model settle_input adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12
.model settle_output dac_bridge out_low=0 out_high={{vdd}} out_undef=0 t_rise=15p t_fall=15p
.model settle_cosim d_cosim simulation="ivlng" sim_args=["{image.name}"] delay=20p irreversible=1
asettle_input [last rst_n] [last_digital rst_n_digital] settle_input
asettle [iclk last_digital rst_n_digital] [{digital}] settle_cosim
asettle_output [{digital}] [{analog}] settle_output
{buffered_outputs(['div'] + CODE_BITS)}
Xdtc div {' '.join(f'c{bit}' for bit in range(10))} fb last VDD 0 dtc
.save v(ref) v(fb) v(vctrl) @c.xfilter.c1[i] @c.xfilter.c2[i]
.tran 1p {stop:.6e} 0 {step:.3g}
.control
run
set filetype=ascii
write settle.raw v(ref) v(fb) v(vctrl) @c.xfilter.c1[i] @c.xfilter.c2[i]
.endc
"""


def compile_settle_logic(folder, preset):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "settle_logic.vvp"
    root = spice.ROOT
    command = [
        "iverilog", "-g2012", "-s", "settle_logic", "-o", str(image),
        f"-Psettle_logic.gain={preset.gain}",
        f"-Psettle_logic.coarse_step={preset.coarse_step}",
        f"-Psettle_logic.n_int={N_INT}",
        f"-Psettle_logic.frac={FRAC}",
        f"-Psettle_logic.delay_ps={preset.mmd_delay_ps:.3f}",
        str(root / "benches/behavioural/settle_logic.sv"),
        str(root / "benches/loop_logic.sv"),
        str(root / "benches/behavioural/mmd.v"),
        str(root / "rtl/frac_accum.sv"),
    ]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "iverilog.log").write_text(result.stdout)
    if result.returncode != 0 or not image.is_file():
        raise SimulationError(f"iverilog failed: {result.stdout.strip()}")
    return image


def transistor_deck(corner, preset, folder, reference_first, pfd_release, stop, vctrl=None, integ=None, step=STEPS[0]):
    vctrl = preset.vctrl if vctrl is None else vctrl
    integ = preset.vctrl if integ is None else integ
    logic = cosim.logic_lines(
        folder, N_INT, FRAC, preset.gain, preset.coarse_step,
        clk="last", rst_n="rst_n",
        modulus=[f"{n}_logic" for n in MODULUS_BITS],
        code=[f"{n}_logic" for n in CODE_BITS],
    )
    phases = ["i", "q", "ib", "qb"]
    loads = "".join(f"Xstub_{p} {p} VDD 0 monitor_stub\n" for p in phases)
    loads += "".join(f"Xdummy_{p} {p} VDD 0 clock_dummy\n" for p in ["q", "ib", "qb"])
    # three inverters invert, so the buffer of ib drives the PHY's I
    outputs = {"i": "phy_ib", "ib": "phy_i", "q": "phy_qb", "qb": "phy_q"}
    loads += "".join(f"Xbuffer_{p} {p} {o} VDD 0 buffer\nCphy_{p} {o} 0 {{50f*cscale}}\n" for p, o in outputs.items())
    return DRIVERS + common_lines(corner, preset, reference_first, pfd_release, vctrl, integ) + band_lines(preset.band) + logic + f"""
{buffered_outputs(MODULUS_BITS + CODE_BITS)}
Xvco vctrl band0 band1 band2 band3 band4 en ck ckb VDD 0 vco
Xdiv2 ck ckb rst_n i q ib qb VDD 0 div2
Xmmd i m0 m1 m2 m3 rst_n div VDD 0 mmd
Xdtc div {' '.join(f'c{bit}' for bit in range(10))} fb last VDD 0 dtc
{loads}
.ic v(xvco.p0)=0 v(xvco.n0)={{vdd}}
.save v(ref) v(fb) v(i) v(vctrl) @c.xfilter.c1[i] @c.xfilter.c2[i] i(vsupply)
.tran 1p {stop:.6e} 0 {step:.3g}
.control
run
set filetype=ascii
write loop.raw v(ref) v(fb) v(i) v(vctrl) @c.xfilter.c1[i] @c.xfilter.c2[i] i(vsupply)
.endc
"""


def vector(raw, name):
    """A saved vector by name; ngspice writes a device current as i(@...) beside a branch current."""
    for key in (name, f"i({name})"):
        if key in raw:
            return raw[key]
    raise SimulationError(f"{name} is not in the raw file")


def edges_of(raw, name, vdd):
    return measure.edges(raw["time"], vector(raw, name), vdd / 2, rising=True)


def simulate_raw(corner, name, make_body, raw_name, steps=STEPS):
    """Run a deck, retrying with a shorter largest step when ngspice gives up on a time step."""
    for step in steps:
        try:
            spice.simulate(corner, name, make_body(step), timeout=3600)
            break
        except SimulationError as error:
            if "timestep too small" not in str(error).lower() or step == steps[-1]:
                raise
    path = corner.folder / name / raw_name
    if not path.exists():
        raise SimulationError(f"{name}: {raw_name} was not written")
    raw = spice.read_raw(path)
    keep = np.concatenate(([True], np.diff(raw["time"]) > 0))
    return {key: value[keep] for key, value in raw.items()}


def loop_matrix(k_f, icp, corner):
    """State matrix of the linear loop: feedback lag (s), vctrl and the integrating node (V)."""
    r = FILTER_R * corner.rscale
    c1 = FILTER_C1 * corner.cscale
    c2 = FILTER_C2 * corner.cscale
    period = 1 / REFERENCE_HZ
    return np.array(
        [
            [0.0, -k_f, 0.0],
            [icp / (c2 * period), -1 / (r * c2), 1 / (r * c2)],
            [0.0, 1 / (r * c1), -1 / (r * c1)],
        ]
    )


def fast_start(lag, k_f, icp, corner):
    """Offsets of vctrl and the integrating node that leave only the loop's fastest mode in a start
    with the given feedback lag, so a phase error settles in tens of nanoseconds instead of the
    microsecond that a bare phase step takes through the filter's zero."""
    values, vectors = np.linalg.eig(loop_matrix(k_f, icp, corner))
    inverse = np.linalg.inv(vectors)
    slow = np.argsort(np.abs(values.real))[:2]
    matrix = inverse[np.ix_(slow, [1, 2])]
    target = -inverse[slow, 0] * lag
    vctrl_offset, integ_offset = np.linalg.solve(matrix, target).real
    return float(vctrl_offset), float(integ_offset)


def first_feedback(corner, preset, deck, name, raw_name, stop, skip, vctrl=None, integ=None):
    """Feedback edges of a run with the phase detector held in reset, and the delay from the
    reference source to the phase detector's ref pin."""
    folder = corner.folder / name
    source_first = 1e-9
    raw = simulate_raw(
        corner, name,
        lambda step: deck(corner, preset, folder, source_first, stop + 1e-9, stop, vctrl=vctrl, integ=integ, step=step),
        raw_name,
    )
    fb = edges_of(raw, "v(fb)", corner.vdd)
    ref = edges_of(raw, "v(ref)", corner.vdd)
    if fb.size < skip + 1 or ref.size < 1:
        raise SimulationError(f"{name}: {fb.size} feedback and {ref.size} reference edges in {stop * 1e9:.0f} ns")
    return fb[skip:], ref[0] - source_first


def free_filter(offsets, duration, corner):
    """Filter voltages that, left alone with the pump off for duration, reach offsets."""
    r = FILTER_R * corner.rscale
    c1 = FILTER_C1 * corner.cscale
    c2 = FILTER_C2 * corner.cscale
    matrix = np.array([[-1 / (r * c2), 1 / (r * c2)], [1 / (r * c1), -1 / (r * c1)]])
    return expm(-matrix * duration) @ np.asarray(offsets, dtype=float)


def settling_run(corner, preset):
    period = 1 / REFERENCE_HZ
    lag = SETTLING_START_PS * 1e-12
    stop = 14e-9
    nominal, _ = first_feedback(corner, preset, settling_deck, "settle_nominal", "settle.raw", stop, 1)
    wanted = fast_start(lag, preset.k_f, preset.icp, corner)
    vctrl_offset, integ_offset = free_filter(wanted, nominal[0], corner)
    vctrl, integ = preset.vctrl + vctrl_offset, preset.vctrl + integ_offset
    fb, ref_delay = first_feedback(
        corner, preset, settling_deck, "settle_start", "settle.raw", stop, 1, vctrl=vctrl, integ=integ
    )
    reference_first = fb[0] - lag - ref_delay
    stop = reference_first + SETTLING_CYCLES * period + 0.6e-9
    folder = corner.folder / "settle"
    raw = simulate_raw(
        corner, "settle",
        lambda step: settling_deck(
            corner, preset, folder, reference_first, reference_first - 1e-9, stop, vctrl=vctrl, integ=integ, step=step,
        ),
        "settle.raw",
    )
    ref = edges_of(raw, "v(ref)", corner.vdd)
    ref = ref[ref >= reference_first]
    errors = measure.phase_errors(ref, edges_of(raw, "v(fb)", corner.vdd))
    if errors.size < SETTLING_CYCLES:
        raise SimulationError(f"settle: {errors.size} reference edges, {SETTLING_CYCLES} expected")
    return {
        "start_error_ps": abs(errors[0]) * 1e12,
        "phase_error_ps": measure.worst(errors[-10:]) * 1e12,
        "errors_ps": errors * 1e12,
        "reference": ref,
        "time": raw["time"],
        "vctrl": vector(raw, "v(vctrl)"),
        "start_offsets_mv": (vctrl_offset * 1e3, integ_offset * 1e3),
    }


def locked_run(corner, preset):
    period = 1 / REFERENCE_HZ
    fb, ref_delay = first_feedback(corner, preset, transistor_deck, "locked_start", "loop.raw", 13e-9, 1)
    reference_first = fb[0] - LOCKED_OFFSET_PS * 1e-12 - ref_delay
    stop = reference_first + LOCKED_CYCLES * period + 0.4e-9
    folder = corner.folder / "locked"
    raw = simulate_raw(
        corner, "locked",
        lambda step: transistor_deck(corner, preset, folder, reference_first, reference_first - 1e-9, stop, step=step),
        "loop.raw",
    )
    ref = edges_of(raw, "v(ref)", corner.vdd)
    ref = ref[ref >= reference_first][: LOCKED_CYCLES + 1]
    if ref.size < LOCKED_CYCLES + 1:
        raise SimulationError(f"locked: {ref.size} reference edges, {LOCKED_CYCLES + 1} expected")
    clock = edges_of(raw, "v(i)", corner.vdd)
    count = measure.count_error(clock, ref, RATIO, LOCKED_CYCLES)
    start, end = ref[0] - 0.2e-9, ref[-1] - 0.2e-9
    current = vector(raw, "@c.xfilter.c1[i]") + vector(raw, "@c.xfilter.c2[i]")
    charge = measure.pump_charge(raw["time"], current, start, end)
    nominal = preset.icp * LOCKED_OFFSET_PS * 1e-12 * LOCKED_CYCLES
    sign = measure.correction_sign(charge, LOCKED_OFFSET_PS, 0.1 * nominal)
    power = -measure.average_power(raw["time"], vector(raw, "i(vsupply)"), corner.vdd, ref[0], ref[-1])
    errors = measure.phase_errors(ref, edges_of(raw, "v(fb)", corner.vdd))
    return {
        "count_error": abs(count),
        "correction_sign": sign,
        "power_mw": power * 1e3,
        "charge_fc": charge * 1e15,
        "errors_ps": errors * 1e12,
    }


def figures(corner):
    preset = presets(corner)
    settle, locked = spice.run_many([(settling_run, (corner, preset)), (locked_run, (corner, preset))])
    print("# settling run, behavioural oscillator and dividers, PFD CP filter DTC on transistors,"
          " logic in d_cosim: start_error_ps phase_error_ps")
    print("# locked run, every analog block on transistors, logic in d_cosim, ten reference cycles"
          " from lock: count_error correction_sign power_mw")
    return {
        "start_error_ps": settle["start_error_ps"],
        "phase_error_ps": settle["phase_error_ps"],
        "count_error": locked["count_error"],
        "correction_sign": locked["correction_sign"],
        "power_mw": locked["power_mw"],
        "preset_band": preset.band,
        "preset_vctrl_v": preset.vctrl,
        "preset_kf_per_v": preset.k_f,
        "preset_icp_code": preset.icp_code,
        "preset_dtc_gain_lsb": preset.gain,
        "preset_coarse_step_lsb": preset.coarse_step,
        "locked_charge_fc": locked["charge_fc"],
        "locked_start_lag_ps": locked["errors_ps"][0],
    }
