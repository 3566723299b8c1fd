import math
from dataclasses import asdict, replace

from model import trim
from model.plant import TuningCurve
from tests.logic import plants

COLD_RATIOS = [6.4, 7.3, 9.6]
LOCK_LIMIT_US = 40.0
RESIDUAL_LIMIT_PS = 3.0
TRIM_TOLERANCE = 3
# the sequence to its verdict: bias and the band search (4.9 us), coverage on each band (1.9 us),
# and for no acquisition the k_f counts and the trim (12.9 us) and the 8 us search on each band
NO_BAND_LIMIT_US = 12.0
NO_ACQUISITION_LIMIT_US = 55.0
RELOCK_LIMIT_US = 40.0
LOSS_DELAY_US = 1.0
# control register: run, and hold presets for a preset start
PRESET_CONTROL = 3
# sequencer states a preset start may visit: TRAIN, DETECT, LOCKED
PRESET_STATES = {8, 9, 10}
PRESET_GAIN_OFFSET = -4
ACCUMULATOR_EDGES = 24
FALLBACK_NEAR = 8.0
# a plant whose secant between the taps reads 20% above its slope at the lock point, where the
# slope sits at the centre of pump code 1
SECANT_EXCESS = 1.2
SECANT_CODE = 1
SECANT_SPAN = 0.125
# its bands 14% apart at mid-window, so that the search keeps the band that locks there by 3% of
# the channel, band 12 at 2 GHz
SECANT_STEP = 1.14
SECANT_BAND = 12
SECANT_BAND_HZ = 2.0e9


class CaseError(ValueError):
    pass


def channel(ratio):
    n_int, frac = plants.split_ratio(ratio)
    return {"n_int": n_int, "frac": frac}


def midway_ratio(parameters):
    """A channel at the geometric middle of two band centres, inside 6.4 to 9.6."""
    for band in range(31):
        middle = math.sqrt(parameters.band_frequency[band] * parameters.band_frequency[band + 1])
        if 6.4 * parameters.f_ref <= middle <= 9.6 * parameters.f_ref:
            return middle / parameters.f_ref, band
    raise CaseError("no two band centres straddle a channel")


def preset_case(corner, parameters, ratio):
    """A preset start on the band, pump code, DTC steps and early trim that the plant needs,
    with the gain a few codes short so that LMS has to move it."""
    target = ratio * parameters.f_ref
    bands = plants.covering_bands(parameters, target)
    band = min(bands, key=lambda b: abs(plants.vctrl_for(parameters, b, target) - parameters.v_mid))
    presets = {
        "band_preset": band,
        "icp_preset": plants.icp_code(read_k_f(parameters, band, target)),
        "gain_preset": round(ideal_gain(asdict(parameters), ratio)) + PRESET_GAIN_OFFSET,
        "coarse_preset": round(parameters.dtc_coarse_step / parameters.dtc_lsb),
        "trim_preset": round(expected_trim(asdict(parameters))),
    }
    return {
        "kind": "preset", "corner": corner, "ratio": ratio, "plant": asdict(parameters), **channel(ratio),
        "presets": presets, "writes": [[name, value] for name, value in presets.items()],
        "control": PRESET_CONTROL, "stop_us": 45.0,
    }


def read_k_f(parameters, band, target_hz):
    """The local k_f at the lock point as the logic reads it, over taps it takes as 100 mV apart."""
    return plants.local_k_f(parameters, band, target_hz) * (parameters.v_high - parameters.v_low) / 0.1


def secant_terms(parameters):
    """The linear term, per tap spacing, and the lock point u of a band bent as the logic's design
    curve 1 + b1 (u + tau u^2 - rho u^3) in tap spacings u from mid, with rho and tau the reset
    shape and tilt, whose secant between the taps is SECANT_EXCESS times its slope at u and whose
    slope there lies at the centre of SECANT_CODE."""
    from scipy.optimize import fsolve

    half = (parameters.v_high - parameters.v_low) / 2
    rho, tau = trim.SHAPE / 2**trim.SHAPE_BITS, trim.TILT / 2**trim.SHAPE_BITS
    slope = 0.730 * 1.155 ** (3.5 - SECANT_CODE) * 0.1 / (2 * half) * half

    def conditions(terms):
        linear, u = terms
        at = linear * (1 + 2 * tau * u - 3 * rho * u * u) / (1 + linear * (u + tau * u * u - rho * u**3))
        secant = linear * (1 - rho) / (1 + tau * linear)
        return [at - slope, secant - SECANT_EXCESS * at]

    linear, u = fsolve(conditions, [slope, 1.0])
    return float(linear), float(u)


def secant_plant(parameters):
    """Every band of parameters bent as secant_terms gives, 14% apart at mid-window."""
    half = (parameters.v_high - parameters.v_low) / 2
    rho, tau = trim.SHAPE / 2**trim.SHAPE_BITS, trim.TILT / 2**trim.SHAPE_BITS
    linear, _ = secant_terms(parameters)
    shape = [linear / half, tau * linear / half**2, -rho * linear / half**3]
    bands = [SECANT_BAND_HZ * SECANT_STEP ** (SECANT_BAND - band) for band in range(32)]
    return replace(parameters, band_frequency=bands, band_shape=[shape] * 32, shape_low=parameters.v_mid - SECANT_SPAN,
                   shape_high=parameters.v_mid + SECANT_SPAN)


def secant_ratio(parameters):
    """The channel that SECANT_BAND reaches at the lock point of secant_terms."""
    half = (parameters.v_high - parameters.v_low) / 2
    _, u = secant_terms(parameters)
    target = TuningCurve(parameters, SECANT_BAND).frequency(parameters.v_mid + u * half)
    return round(target / parameters.f_ref * 65536) / 65536


def ideal_gain(p, ratio):
    """DTC codes in one I period."""
    return 1 / (ratio * p["f_ref"]) / p["dtc_lsb"]


def period_codes(p, gain, coarse_step):
    """The plant's delay for q = 1 in fine steps. A coarse step C in the logic against the DTC's
    own scales the delay's slope by its own C over C."""
    return gain * p["dtc_coarse_step"] / p["dtc_lsb"] / coarse_step


def accumulator_sequence(n_int, frac, gain, coarse_step, count):
    """(modulus, code) after each of the first count clocks from reset, away from an integer."""
    residue = 0
    out = []
    for _ in range(count):
        delay = (residue * gain + 32768) >> 16
        coarse = min(delay // coarse_step, 15)
        fine = min(delay - coarse * coarse_step, 63)
        total = residue + frac
        out.append((n_int + (total >> 16), 64 * coarse + fine))
        residue = total & 0xFFFF
    return out


def build_cases():
    """Every case the logic bench runs, each with the plant it closes around."""
    corners = {corner: plants.load(corner) for corner in ("tt", "ss", "ff")}
    cases = {}
    for corner, parameters in corners.items():
        for ratio in COLD_RATIOS:
            cases[f"cold_{corner}_{ratio}"] = {
                "kind": "cold", "corner": corner, "ratio": ratio, "plant": asdict(parameters),
                **channel(ratio), "stop_us": 45.0,
            }

    tt = corners["tt"]
    near = 8 + 2**-16
    cases["near_integer_tt"] = {
        "kind": "near_integer", "corner": "tt", "ratio": near, "plant": asdict(tt), **channel(near), "stop_us": 45.0,
    }
    ff = corners["ff"]
    below = 9 - 2**-16
    cases["near_integer_below_ff"] = {
        "kind": "near_integer", "corner": "ff", "ratio": below, "plant": asdict(ff), **channel(below), "stop_us": 45.0,
    }
    # every second dithered edge takes a code near (14, 28), past the last coarse tap's own edge
    largest = 6 + 65535 / 65536
    cases["largest_code_ff"] = {
        "kind": "near_integer", "corner": "ff", "ratio": largest, "plant": asdict(ff), **channel(largest),
        "least_top_code": 14 << 6, "stop_us": 45.0,
    }
    cases["integer_tt"] = {
        "kind": "integer", "corner": "tt", "ratio": 8.0, "plant": asdict(tt), **channel(8.0), "stop_us": 45.0,
    }

    ss = corners["ss"]
    slow = replace(ss, band_frequency=[f * 0.85 for f in ss.band_frequency])
    cases["no_band_ss"] = {
        "kind": "no_band", "corner": "ss", "ratio": 9.6, "plant": asdict(slow), **channel(9.6), "stop_us": 30.0,
    }
    ratio, band = midway_ratio(ss)
    cases["midway_ss"] = {
        "kind": "midway", "corner": "ss", "ratio": ratio, "pair": [band, band + 1], "plant": asdict(ss),
        **channel(ratio), "stop_us": 45.0,
    }

    # A dead pump leaves vctrl on the tap of the last k_f count, the low one, and the channel at a
    # band's centre lies 47.5 mV from it on that band and further on either neighbour, so no count
    # comes within one.
    dead_pump = replace(ss, icp=[current * 1e-3 for current in ss.icp])
    centre = round(ss.band_frequency[3] / ss.f_ref * 65536) / 65536
    cases["no_acquisition_ss"] = {
        "kind": "fail", "cause": 2, "fail_after_us": 16.0, "fail_before_us": NO_ACQUISITION_LIMIT_US, "corner": "ss",
        "ratio": centre, "plant": asdict(dead_pump), **channel(centre), "stop_us": 60.0,
    }

    for corner, parameters in corners.items():
        ratio = plants.fallback_ratio(parameters, FALLBACK_NEAR)
        cases[f"fallback_{corner}"] = {
            "kind": "fallback", "corner": corner, "ratio": ratio, "plant": asdict(parameters), **channel(ratio),
            "pair": list(plants.search_pair(parameters, ratio * parameters.f_ref)),
            "writes": plants.FALLBACK_WRITES, "second_band_writes": plants.FALLBACK_SECOND_BAND_WRITES, "stop_us": 45.0,
        }

    bent = secant_plant(tt)
    ratio = secant_ratio(bent)
    cases["secant_tt"] = {
        "kind": "secant", "corner": "tt", "ratio": ratio, "plant": asdict(bent), **channel(ratio),
        "stop_us": 45.0,
    }

    cases["relock_tt"] = {
        "kind": "relock", "corner": "tt", "ratio": 7.3, "plant": asdict(tt), **channel(7.3),
        "phase_jump_ps": 1500.0, "phase_jump_after_us": 1.0, "locks": 2, "stop_us": 100.0,
    }

    fine_dtc = replace(tt, dtc_lsb=tt.dtc_lsb / 4, dtc_coarse_step=tt.dtc_coarse_step / 4)
    cases["lms_limit_tt"] = {
        "kind": "fail", "cause": 3, "fail_after_us": 16.0, "corner": "tt", "ratio": 6.5, "plant": asdict(fine_dtc),
        **channel(6.5), "writes": [["gain_preset", 1000], ["lms_time", 20000]], "stop_us": 60.0,
    }
    cases["lms_timeout_tt"] = {
        "kind": "fail", "cause": 4, "fail_after_us": 0.0, "corner": "tt", "ratio": 7.3, "plant": asdict(tt),
        **channel(7.3), "writes": [["lms_time", 100]], "stop_us": 45.0,
    }
    narrow = replace(tt, window=0.05e-12)
    cases["no_lock_tt"] = {
        "kind": "fail", "cause": 5, "fail_after_us": 4.0, "corner": "tt", "ratio": 7.3, "plant": asdict(narrow),
        **channel(7.3), "stop_us": 45.0,
    }

    cases["preset_tt_9.6"] = preset_case("tt", tt, 9.6)
    cases["preset_relock_tt"] = {
        **preset_case("tt", tt, 7.3), "kind": "preset_relock", "phase_jump_ps": 1500.0, "phase_jump_after_us": 1.0,
        "locks": 2, "stop_us": 100.0,
    }

    trim_end = replace(tt, early_offset=tt.pump_offset - 30 * tt.early_trim_step)
    cases["early_trim_end_tt"] = {
        "kind": "early_end", "corner": "tt", "ratio": 7.3, "plant": asdict(trim_end), **channel(7.3),
        "stop_us": 45.0,
    }
    return cases


def residual_ps(result):
    rms, mean = result["rms_error_ps"], result["mean_error_ps"]
    return math.sqrt(max(rms * rms - mean * mean, 0.0))


def expected_trim(parameters):
    return (parameters["pump_offset"] - parameters["early_offset"]) / parameters["early_trim_step"]


def checks(case, result):
    """(name, passed, detail) for every check of one case; a missing figure fails its check."""
    p = case["plant"]
    parameters = plants.PlantParameters(**p)
    target = case["ratio"] * p["f_ref"]
    out = []

    def check(name, test, detail):
        try:
            passed = bool(test())
            detail = detail() if callable(detail) else detail
        except (KeyError, TypeError, ValueError) as exc:
            passed, detail = False, f"unreadable result: {exc!r}"
        out.append((name, passed, detail))

    def locked_once():
        return result["lock_time_us"] is not None and result["cal_fail"] == 0

    kind = case["kind"]
    if kind in ("cold", "near_integer", "integer", "midway", "early_end", "relock", "preset", "preset_relock",
                "fallback", "secant"):
        check("locked", locked_once,
              f"lock at {result.get('lock_time_us')} us, cal_fail {result.get('cal_fail')} cause {result.get('cause')}")
        check("lock_time", lambda: result["lock_time_us"] <= LOCK_LIMIT_US,
              f"{result.get('lock_time_us')} us against {LOCK_LIMIT_US}")
    if kind in ("cold", "near_integer", "integer", "early_end", "fallback"):
        covering = plants.covering_bands(parameters, target)
        check("band", lambda: result["band"] in covering, f"band {result.get('band')}, covering {covering}")
        check("icp_code", lambda: abs(result["icp_code"] - slope_code(parameters, result["band"], target)) <= 1,
              lambda: f"code {result['icp_code']}, the slope at the lock point gives"
              f" {slope_code(parameters, result['band'], target)}")
        check("early_trim", lambda: abs(result["early_trim"] - expected_trim(p)) <= TRIM_TOLERANCE,
              lambda: f"trim {result['early_trim']}, offset needs {expected_trim(p):.1f}")
    if kind == "secant":
        check("icp_code", lambda: result["icp_code"] == slope_code(parameters, result["band"], target),
              lambda: f"code {result['icp_code']}, the slope at the lock point gives"
              f" {slope_code(parameters, result['band'], target)}, the secant {secant_code(parameters, result['band'])}")
    if kind == "fallback":
        check("second_band", lambda: result["second_band"] == 1 and result["band"] in case["pair"],
              f"second band {result.get('second_band')}, band {result.get('band')}, pair {case['pair']}")
    if kind in ("cold", "near_integer", "midway", "early_end", "relock", "preset", "preset_relock", "fallback",
                "secant"):
        check("lms_settled", lambda: result["settled"] == 1, f"settled {result.get('settled')}")
        check("residual", lambda: residual_ps(result) <= RESIDUAL_LIMIT_PS,
              lambda: f"{residual_ps(result):.2f} ps rms about the mean, limit {RESIDUAL_LIMIT_PS}")
    if kind in ("cold", "midway", "early_end", "relock", "preset", "preset_relock", "fallback", "secant"):
        n_int = case["n_int"]
        check("moduli", lambda: set(result["moduli"]) <= {n_int, n_int + 1}, f"moduli {result.get('moduli')}")
    if kind == "near_integer":
        # the dither starts downward just above an integer and upward just below one
        lowest = case["n_int"] - (0 if case["frac"] >= 32768 else 1)
        check("moduli", lambda: set(result["moduli"]) <= {lowest, lowest + 1, lowest + 2}
              and min(result["moduli"]) >= 6 and max(result["moduli"]) <= 10, f"moduli {result.get('moduli')}")
        # q - D reaches 1.25, and the code must stay short of the DTC's last code
        check("code_range", lambda: 1 <= result["max_code"] < 1023,
              lambda: f"largest code {result['max_code']}, {delay(p, result['max_code']) * 1e12:.0f} ps"
              f" against 1.25 periods {1.25e12 / target:.0f} ps after {p['dtc_code0_delay'] * 1e12:.0f} ps")
    if "least_top_code" in case:
        check("top_code", lambda: result["max_code"] >= case["least_top_code"],
              lambda: f"largest code {result['max_code']}, wanted {case['least_top_code']} or more")
    if kind == "integer":
        check("code_zero", lambda: result["max_code"] == 0 and result["settled"] == 0,
              f"largest code {result.get('max_code')}, LMS settled {result.get('settled')}")
    if kind == "midway":
        check("band", lambda: result["band"] in case["pair"], f"band {result.get('band')}, pair {case['pair']}")
    if kind == "no_band":
        check("cal_fail", lambda: result["cal_fail"] == 1 and result["cause"] == 1,
              f"cal_fail {result.get('cal_fail')} cause {result.get('cause')}")
        check("never_locked", lambda: result["lock_time_us"] is None, f"lock at {result.get('lock_time_us')}")
        check("fail_time", lambda: result["end_us"] <= NO_BAND_LIMIT_US, f"stopped at {result.get('end_us')} us")
    if kind == "fail":
        check("cal_fail", lambda: result["cal_fail"] == 1 and result["cause"] == case["cause"],
              f"cal_fail {result.get('cal_fail')} cause {result.get('cause')}, wanted cause {case['cause']}")
        check("never_locked", lambda: result["lock_time_us"] is None, f"lock at {result.get('lock_time_us')}")
        latest = case.get("fail_before_us", LOCK_LIMIT_US)
        check("fail_time", lambda: case["fail_after_us"] <= result["fail_time_us"] <= latest,
              f"cal_fail at {result.get('fail_time_us')} us, not before {case['fail_after_us']} nor after {latest}")
    if kind in ("relock", "preset_relock"):
        check("loss", lambda: len(result["loss_times_us"]) >= 1
              and 0 <= result["loss_times_us"][0] - result["jump_us"] <= LOSS_DELAY_US,
              f"jump at {result.get('jump_us')} us, losses {result.get('loss_times_us')}")
        check("relock", lambda: len(result["lock_times_us"]) >= 2
              and result["lock_times_us"][1] - result["loss_times_us"][0] <= RELOCK_LIMIT_US,
              f"locks {result.get('lock_times_us')}")
    if kind in ("preset", "preset_relock"):
        presets = case["presets"]
        wanted = [presets["band_preset"], presets["icp_preset"], 0]
        check("preset_outputs", lambda: list(result["start_outputs"][0]) == wanted and result["start_outputs_held"] is True,
              lambda: f"band, icp, force {result['start_outputs'][0]} from the first edge, held"
              f" {result['start_outputs_held']}, presets {wanted}")
        check("preset_states", lambda: set(result["start_states"]) <= PRESET_STATES,
              f"states {result.get('start_states')}, wanted within {sorted(PRESET_STATES)}")
        expected = accumulator_sequence(case["n_int"], case["frac"], presets["gain_preset"],
                                        presets["coarse_preset"], ACCUMULATOR_EDGES)
        check("accumulator", lambda: [tuple(u) for u in result["updates"][:ACCUMULATOR_EDGES]] == expected,
              lambda: f"first updates {[tuple(u) for u in result['updates'][:6]]}, wanted {expected[:6]}")
    if kind == "preset":
        presets = case["presets"]
        ideal = ideal_gain(p, case["ratio"])
        start = period_codes(p, presets["gain_preset"], presets["coarse_preset"])
        check("lms_moves_gain",
              lambda: abs(period_codes(p, result["gain"], result["coarse_step"]) - ideal) <= abs(start - ideal) - 2,
              lambda: f"gain {result['gain']} at coarse step {result['coarse_step']} spans"
              f" {period_codes(p, result['gain'], result['coarse_step']):.1f} fine steps, from {start:.1f},"
              f" one period is {ideal:.1f}")
    if kind == "early_end":
        check("trim_end", lambda: result["early_trim"] >= 28, f"trim {result.get('early_trim')}")
    return out


def slope_code(parameters, band, target_hz):
    return plants.icp_code(read_k_f(parameters, band, target_hz))


def secant_code(parameters, band):
    curve = TuningCurve(parameters, band)
    low, high = curve.frequency(parameters.v_low), curve.frequency(parameters.v_high)
    return plants.icp_code(2 * (high - low) / (high + low) / 0.1)


def delay(p, code):
    return p["dtc_code0_delay"] + (code >> 6) * p["dtc_coarse_step"] + (code & 63) * p["dtc_lsb"]


def worst_lock_time(results):
    """The longest lock time among results that locked, with its case name."""
    timed = [(value["lock_time_us"], name) for name, value in results.items() if value.get("lock_time_us") is not None]
    if not timed:
        raise CaseError("no case locked")
    return max(timed)
