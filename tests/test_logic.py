import json
from dataclasses import asdict
from pathlib import Path
from types import SimpleNamespace
from xml.etree import ElementTree

import pytest

from tests.logic import cases, plants
from tests.logic.reset_check import OUTPUTS, unknown_outputs

ROOT = Path(__file__).resolve().parent.parent


def test_split_ratio_known_answers():
    assert plants.split_ratio(9.6) == (9, 39322)
    assert plants.split_ratio(6.4) == (6, 26214)
    assert plants.split_ratio(8 + 2**-16) == (8, 1)
    assert plants.split_ratio(9 - 2**-16) == (8, 65535)


def test_icp_relation_known_answers():
    k0, step = plants.ICP_K0, plants.ICP_STEP
    assert plants.icp_code(k0) == 3
    assert plants.icp_code(k0 / step) == 4
    assert plants.icp_code(k0 * step) == 2
    assert plants.icp_code(k0 / step**0.49) == 3
    assert plants.icp_code(k0 / step**0.51) == 4
    assert plants.icp_code(k0 * 100) == 0
    assert plants.icp_code(k0 / 100) == 7


def test_icp_relation_follows_the_pump_trim():
    from benches import pump

    for code in range(8):
        k_f = plants.ICP_K0 / plants.ICP_STEP ** (code - plants.ICP_C0)
        assert plants.icp_code(k_f) == pump.trim_code(k_f) == code


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_plants_load_and_reach_the_range(corner):
    parameters = plants.load(corner)
    bands = parameters.band_frequency
    assert all(a > b for a, b in zip(bands, bands[1:]))
    for ratio in (6.4, 7.3, 9.6):
        assert plants.covering_bands(parameters, ratio * parameters.f_ref)


def test_plants_are_what_the_generator_writes():
    from tests.logic.make_plants import plant

    for corner in ("tt", "ss", "ff"):
        written = json.loads((plants.CASES / f"logic_plant_{corner}.json").read_text())
        assert "written by the project" in written["about"]
        generated = asdict(plant(corner))
        for name, value in generated.items():
            if name == "band_shape":
                assert [pytest.approx(shape) for shape in value] == written[name], corner
            else:
                assert written[name] == pytest.approx(value), (corner, name)


def test_missing_plant_fails():
    with pytest.raises(plants.PlantError):
        plants.load("nokit")


@pytest.mark.parametrize(
    "damage",
    [
        lambda text: text[: len(text) // 2],
        lambda text: json.dumps({**json.loads(text), "band_frequency": json.loads(text)["band_frequency"][:31]}),
        lambda text: json.dumps({**json.loads(text), "icp": "27u"}),
        lambda text: json.dumps({key: value for key, value in json.loads(text).items() if key != "r"}),
    ],
)
def test_garbled_plant_fails(tmp_path, monkeypatch, damage):
    text = (plants.CASES / "logic_plant_tt.json").read_text()
    (tmp_path / "logic_plant_tt.json").write_text(damage(text))
    monkeypatch.setattr(plants, "CASES", tmp_path)
    with pytest.raises(plants.PlantError):
        plants.load("tt")


def good_result(case):
    parameters = plants.PlantParameters(**case["plant"])
    band = plants.covering_bands(parameters, case["ratio"] * parameters.f_ref)[0]
    return {
        "lock_time_us": 18.0, "lock_times_us": [18.0], "loss_times_us": [], "cal_fail": 0, "cause": 0,
        "band": band, "icp_code": cases.slope_code(parameters, band, case["ratio"] * parameters.f_ref), "early_trim": 6,
        "settled": 1, "rms_error_ps": 6.1, "mean_error_ps": 6.0, "moduli": [case["n_int"], case["n_int"] + 1],
        "max_code": 500, "end_us": 20.0, "jump_us": None,
    }


@pytest.fixture(scope="module")
def every_case():
    return cases.build_cases()


def test_case_list(every_case):
    kinds = {case["kind"] for case in every_case.values()}
    assert {"cold", "near_integer", "no_band", "midway", "relock", "early_end", "fail", "preset", "preset_relock",
            "fallback", "secant"} <= kinds
    assert sum(case["kind"] == "cold" for case in every_case.values()) == 9
    assert sorted(case["corner"] for case in every_case.values() if case["kind"] == "fallback") == ["ff", "ss", "tt"]
    assert sorted(case["cause"] for case in every_case.values() if case["kind"] == "fail") == [2, 3, 4, 5]
    assert every_case["near_integer_tt"]["frac"] == 1


def test_checks_pass_a_good_cold_start(every_case):
    case = every_case["cold_tt_7.3"]
    outcome = cases.checks(case, good_result(case))
    assert outcome and all(passed for _, passed, _ in outcome), outcome


@pytest.mark.parametrize(
    "change, failing",
    [
        ({"cal_fail": 1, "cause": 4}, "locked"),
        ({"lock_time_us": 40.5, "lock_times_us": [40.5]}, "lock_time"),
        ({"lock_time_us": None}, "locked"),
        ({"rms_error_ps": 9.0, "mean_error_ps": 6.0}, "residual"),
        ({"icp_code": 7}, "icp_code"),
        ({"early_trim": 16}, "early_trim"),
        ({"band": 31}, "band"),
        ({"moduli": [7, 8, 9]}, "moduli"),
        ({"settled": 0}, "lms_settled"),
    ],
)
def test_checks_catch_a_bad_cold_start(every_case, change, failing):
    case = every_case["cold_tt_7.3"]
    result = {**good_result(case), **change}
    outcome = {name: passed for name, passed, _ in cases.checks(case, result)}
    assert outcome[failing] is False, outcome


def test_garbled_result_fails_its_checks(every_case):
    case = every_case["cold_tt_7.3"]
    result = good_result(case)
    del result["settled"]
    result["rms_error_ps"] = "six"
    outcome = {name: passed for name, passed, _ in cases.checks(case, result)}
    assert outcome["lms_settled"] is False
    assert outcome["residual"] is False


def good_preset_result(case):
    presets = case["presets"]
    wanted = cases.accumulator_sequence(case["n_int"], case["frac"], presets["gain_preset"], presets["coarse_preset"], 30)
    ideal = cases.ideal_gain(case["plant"], case["ratio"])
    return {
        "lock_time_us": 11.0, "cal_fail": 0, "cause": 0, "settled": 1, "rms_error_ps": 1.0, "mean_error_ps": 0.5,
        "start_outputs": [[presets["band_preset"], presets["icp_preset"], 0]] * 5, "start_outputs_held": True,
        "start_states": [8, 9, 10], "updates": [list(u) for u in wanted],
        "gain": round(ideal), "coarse_step": presets["coarse_preset"], "moduli": [case["n_int"], case["n_int"] + 1],
    }


def test_accumulator_sequence_against_the_table():
    from tests.test_frac_accum import CASES, read_case

    settings, rows = read_case(CASES / "frac_accum_9p6.txt")
    wanted = [(row["modulus"], row["code"]) for row in rows[:8]]
    assert cases.accumulator_sequence(settings["n_int"], settings["frac"], 417, 40, 8) == wanted


def test_period_codes_known_answers():
    p = {"dtc_coarse_step": 66e-12, "dtc_lsb": 2e-12}
    assert cases.period_codes(p, 230, 33) == pytest.approx(230)
    assert cases.period_codes(p, 340, 44) == pytest.approx(255)


def test_checks_pass_a_good_preset_start(every_case):
    case = every_case["preset_tt_9.6"]
    outcome = cases.checks(case, good_preset_result(case))
    assert outcome and all(passed for _, passed, _ in outcome), outcome


@pytest.mark.parametrize(
    "change, failing",
    [
        (lambda r: {"start_outputs": [[16, r["start_outputs"][0][1], 2]] + r["start_outputs"]}, "preset_outputs"),
        (lambda r: {"start_outputs_held": False}, "preset_outputs"),
        (lambda r: {"start_states": [2, 3, 4, 5, 6, 7, 8, 9, 10]}, "preset_states"),
        (lambda r: {"start_states": [8, 15]}, "preset_states"),
        (lambda r: {"updates": [[9, 0]] + r["updates"]}, "accumulator"),
        (lambda r: {"updates": r["updates"][1:]}, "accumulator"),
        (lambda r: {"updates": r["updates"][:10]}, "accumulator"),
        (lambda r: {"gain": None}, "lms_moves_gain"),
        (lambda r: {"settled": 0}, "lms_settled"),
        (lambda r: {"lock_time_us": None}, "locked"),
    ],
)
def test_checks_catch_a_bad_preset_start(every_case, change, failing):
    case = every_case["preset_tt_9.6"]
    result = good_preset_result(case)
    result.update(change(result))
    outcome = {name: passed for name, passed, _ in cases.checks(case, result)}
    assert outcome[failing] is False, outcome


def test_lms_must_move_the_gain_toward_one_period(every_case):
    case = every_case["preset_tt_9.6"]
    presets = case["presets"]
    ideal = cases.ideal_gain(case["plant"], case["ratio"])
    # the preset spans about 225 fine steps of the 230 in a period, so 238 overshoots further
    for gain, moved in ((presets["gain_preset"], False), (round(ideal), True), (round(ideal) + 8, False)):
        result = {**good_preset_result(case), "gain": gain}
        outcome = {name: passed for name, passed, _ in cases.checks(case, result)}
        assert outcome["lms_moves_gain"] is moved, (gain, ideal)


def test_no_band_case_wants_cal_fail(every_case):
    case = every_case["no_band_ss"]
    failed = {"lock_time_us": None, "cal_fail": 1, "cause": 1, "end_us": 9.0}
    assert all(passed for _, passed, _ in cases.checks(case, failed))
    locked = {"lock_time_us": 20.0, "cal_fail": 0, "cause": 0, "end_us": 32.0}
    assert not any(passed for _, passed, _ in cases.checks(case, locked))


def test_fail_case_wants_its_own_cause(every_case):
    case = every_case["no_acquisition_ss"]
    right = {"lock_time_us": None, "cal_fail": 1, "cause": 2, "fail_time_us": 25.0}
    assert all(passed for _, passed, _ in cases.checks(case, right))
    for wrong in ({**right, "cause": 5}, {**right, "fail_time_us": 9.0}, {**right, "cal_fail": 0}, {**right, "lock_time_us": 20.0}):
        assert not all(passed for _, passed, _ in cases.checks(case, wrong)), wrong


def test_worst_lock_time_in_both_orders():
    assert cases.worst_lock_time({"a": {"lock_time_us": 12.0}, "b": {"lock_time_us": 31.0}}) == (31.0, "b")
    assert cases.worst_lock_time({"b": {"lock_time_us": 31.0}, "a": {"lock_time_us": 12.0}}) == (31.0, "b")
    assert cases.worst_lock_time({"a": {"lock_time_us": None}, "b": {"lock_time_us": 5.0}}) == (5.0, "b")
    with pytest.raises(cases.CaseError):
        cases.worst_lock_time({"a": {"lock_time_us": None}})


def test_reset_check_counts_unknown_outputs():
    def port(known):
        return SimpleNamespace(value=SimpleNamespace(is_resolvable=known))

    dut = SimpleNamespace(**{name: port(True) for name in OUTPUTS})
    assert unknown_outputs(dut) == []
    dut.code = port(False)
    dut.lock = port(False)
    assert unknown_outputs(dut) == ["code", "lock"]


def run_unit(top, testcase, tmp_path):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    sources = [ROOT / "rtl" / "synchroniser.sv", ROOT / "rtl" / f"{top}.sv"]
    runner.build(sources=sources, hdl_toplevel=top, build_dir=tmp_path / "build", timescale=("1ps", "1ps"), always=True)
    results = runner.test(
        hdl_toplevel=top, hdl_toplevel_lang="verilog", test_module="tests.logic.units", testcase=testcase,
        build_dir=tmp_path / "build", test_dir=tmp_path, seed=1,
    )
    outcomes = [
        [child.tag for child in case if child.tag in ("failure", "error")]
        for case in ElementTree.parse(results).getroot().iter("testcase")
    ]
    assert outcomes == [[]], outcomes


def test_rtl_icp_trim(tmp_path):
    run_unit("icp_trim", "icp_trim_relation", tmp_path)


def test_rtl_band_search(tmp_path):
    run_unit("band_search", "band_search_count", tmp_path)


def test_rtl_lock_detect(tmp_path):
    run_unit("lock_detect", "lock_detect_counts", tmp_path)


def test_rtl_frac_accum_dither(tmp_path):
    run_unit("frac_accum", "frac_accum_dither", tmp_path)


def test_reset_leaves_no_unknown_output(tmp_path):
    from benches import logic

    build_dir = logic.build(tmp_path)
    count, where = logic.reset_unknowns(build_dir, tmp_path / "reset")
    assert count == 0, where


def test_cold_start_at_typical(tmp_path):
    from benches import logic

    result = logic.cold_start(plants.load("tt"), 9.6, seed=3, folder=tmp_path)
    assert set(result) == {
        "lock_time_us", "band", "icp_code", "gain", "cal_fail", "low_count", "high_count", "second_band", "force_time",
    }
    assert 0 < result["low_count"] < result["high_count"] and result["force_time"] == 100
    assert result["second_band"] == 0
    assert result["cal_fail"] == 0
    assert 0 < result["lock_time_us"] <= 40
    assert result["gain"] == pytest.approx(1 / 2.4e9 / 1.81e-12, rel=0.1)


def test_fallback_case_turns_to_the_second_band(every_case):
    case = every_case["fallback_ss"]
    parameters = plants.PlantParameters(**case["plant"])
    result = {**good_result(case), "second_band": 1, "band": case["pair"][1], "moduli": [case["n_int"], case["n_int"] + 1]}
    result["icp_code"] = cases.slope_code(parameters, result["band"], case["ratio"] * parameters.f_ref)
    outcome = {name: passed for name, passed, _ in cases.checks(case, result)}
    assert all(outcome.values()), outcome
    for change in ({"second_band": 0}, {"band": 0}):
        outcome = {name: passed for name, passed, _ in cases.checks(case, {**result, **change})}
        assert outcome["second_band"] is False
    assert case["writes"] == [["half_window", 0]] and case["second_band_writes"] == [["half_window", 130]]


def test_fallback_channel_lies_between_its_pair():
    parameters = plants.load("ss")
    ratio = plants.fallback_ratio(parameters, 8.0)
    first, second = plants.search_pair(parameters, ratio * parameters.f_ref)
    bands = parameters.band_frequency
    assert {first, second} == {plants.search_pair(parameters, 8.0 * parameters.f_ref)[0],
                               plants.search_pair(parameters, 8.0 * parameters.f_ref)[1]}
    assert ratio * parameters.f_ref == pytest.approx((bands[first] * bands[second]) ** 0.5, rel=1e-4)
    assert set(plants.covering_bands(parameters, ratio * parameters.f_ref)) >= {first, second}


def test_search_pair_known_answers():
    parameters = plants.load("tt")
    bands = parameters.band_frequency
    assert plants.search_pair(parameters, bands[5] * 1.001) == (5, 4)
    assert plants.search_pair(parameters, bands[5] * 0.999) == (5, 6)
    assert plants.search_pair(parameters, bands[0] * 1.5) == (0, None)
    assert plants.search_pair(parameters, bands[31] * 0.5) == (31, None)


def test_secant_case_wants_the_slope_code_exactly(every_case):
    case = every_case["secant_tt"]
    parameters = plants.PlantParameters(**case["plant"])
    band = cases.SECANT_BAND
    result = {**good_result(case), "band": band, "icp_code": cases.slope_code(parameters, band, case["ratio"] * parameters.f_ref)}
    assert result["icp_code"] == cases.SECANT_CODE
    outcome = {name: passed for name, passed, _ in cases.checks(case, result)}
    assert all(outcome.values()), outcome
    secant = cases.secant_code(parameters, result["band"])
    assert secant == cases.SECANT_CODE - 1
    outcome = {name: passed for name, passed, _ in cases.checks(case, {**result, "icp_code": secant})}
    assert outcome["icp_code"] is False
