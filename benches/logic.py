import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path
from xml.etree import ElementTree

from benches import cores
from benches.spice import ROOT, SimulationError

SOURCES = [
    "synchroniser.sv", "band_search.sv", "frac_accum.sv", "dtc_lms.sv", "icp_trim.sv",
    "lock_detect.sv", "regs.sv", "sequencer.sv", "pll_logic.sv",
]
TOP = "pll_logic"


def build(folder):
    from cocotb_tools.runner import get_runner

    build_dir = Path(folder) / "build"
    runner = get_runner("icarus")
    try:
        runner.build(
            sources=[ROOT / "rtl" / name for name in SOURCES],
            hdl_toplevel=TOP,
            build_dir=build_dir,
            timescale=("1ps", "1ps"),
            always=True,
            log_file=Path(folder) / "build.log",
        )
    except (SystemExit, RuntimeError) as exc:
        raise SimulationError(f"the logic did not build ({exc}); see {Path(folder) / 'build.log'}") from exc
    return build_dir


def run_test(build_dir, folder, module, environment):
    """One cocotb test module in its own folder; SimulationError unless it passed."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        results = runner.test(
            hdl_toplevel=TOP,
            hdl_toplevel_lang="verilog",
            test_module=module,
            build_dir=build_dir,
            test_dir=folder,
            results_xml=str(folder / "results.xml"),
            extra_env=environment,
            seed=1,
            log_file=folder / "sim.log",
        )
    except (SystemExit, RuntimeError) as exc:
        raise SimulationError(f"{folder.name}: the simulator failed ({exc})") from exc
    cases = list(ElementTree.parse(results).getroot().iter("testcase"))
    if not cases:
        raise SimulationError(f"{folder.name}: no test ran")
    for case in cases:
        failed = [child for child in case if child.tag in ("failure", "error")]
        if failed:
            raise SimulationError(f"{folder.name}: {failed[0].get('message') or 'failed'}; see {folder / 'sim.log'}")


def run_case(build_dir, folder, case):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    case_file = folder / "case.json"
    result_file = folder / "result.json"
    case_file.write_text(json.dumps(case, indent=1))
    result_file.unlink(missing_ok=True)
    with cores.core():
        run_test(build_dir, folder, "tests.logic.closed_loop", {"LOGIC_CASE": str(case_file), "LOGIC_RESULT": str(result_file)})
    if not result_file.is_file():
        raise SimulationError(f"{folder.name}: the bench wrote no result")
    return json.loads(result_file.read_text())


def reset_unknowns(build_dir, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result_file = folder / "result.json"
    result_file.unlink(missing_ok=True)
    with cores.core():
        run_test(build_dir, folder, "tests.logic.reset_check", {"LOGIC_RESULT": str(result_file)})
    if not result_file.is_file():
        raise SimulationError("reset: the test wrote no result")
    result = json.loads(result_file.read_text())
    return result["count"], result["unknown"]


def cold_start(plant_parameters, ratio, seed, folder=None, writes=(), second_band_writes=()):
    """Reset to lock of the RTL top around model.plant.Plant from one reset preset.

    plant_parameters is a model.plant.PlantParameters, and seed sets the reference's starting
    phase against div. writes are register writes before the run, and second_band_writes those
    made once the sequencer turns to its second band. Returns lock_time_us (None when it never
    locked), band, icp_code, gain, cal_fail, the k_f counts low_count and high_count,
    second_band (1 when the first band missed the window), and the force wait force_time in
    reference cycles."""
    import tempfile

    from tests.logic.plants import split_ratio

    with tempfile.TemporaryDirectory(prefix="cold_start_", dir=folder) as scratch:
        build_dir = build(scratch)
        n_int, frac = split_ratio(ratio)
        case = {
            "plant": asdict(plant_parameters), "n_int": n_int, "frac": frac, "seed": seed, "stop_us": 45.0,
            "writes": [list(w) for w in writes], "second_band_writes": [list(w) for w in second_band_writes],
        }
        result = run_case(build_dir, Path(scratch) / "run", case)
    names = ("lock_time_us", "band", "icp_code", "gain", "cal_fail", "low_count", "high_count",
             "second_band", "force_time")
    return {name: result[name] for name in names}


def figures(corner):
    import sys

    from tests.logic.cases import build_cases, checks, worst_lock_time

    folder = Path(corner.folder) / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    build_dir = build(folder)
    cases = build_cases()

    def one(name):
        try:
            return name, run_case(build_dir, folder / name, cases[name])
        except SimulationError as exc:
            return name, exc

    with ThreadPoolExecutor(max_workers=cores.share()) as pool:
        results = dict(pool.map(one, sorted(cases)))
    unknowns, where = reset_unknowns(build_dir, folder / "reset")

    failures = 0
    lines = []
    for name in sorted(cases):
        if isinstance(results[name], SimulationError):
            failures += 1
            lines.append(f"{name} simulation FAIL: {results[name]}")
            continue
        for check, passed, detail in checks(cases[name], results[name]):
            failures += not passed
            lines.append(f"{name} {check} {'pass' if passed else 'FAIL'}: {detail}")
    lines.append(f"reset unknown outputs: {where}")
    (folder / "report.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        if "FAIL" in line:
            print(line, file=sys.stderr)

    values = {"failures": failures, "cases": len(cases), "reset_unknowns": unknowns}
    simulated = {name: value for name, value in results.items() if isinstance(value, dict)}
    if any(value.get("lock_time_us") is not None for value in simulated.values()):
        values["lock_time_max_us"], slowest = worst_lock_time(simulated)
        print(f"slowest lock: {slowest}", file=sys.stderr)
    return values
