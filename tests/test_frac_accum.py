from pathlib import Path
from xml.etree import ElementTree

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CASE_FILES = ["frac_accum_9p6.txt", "frac_accum_7p3.txt", "frac_accum_6p4.txt"]
COLUMNS = ["step", "event", "gain", "coarse_step", "residue_in", "sum", "carry", "residue", "modulus", "product", "delay", "coarse", "fine", "code"]


class CaseError(ValueError):
    pass


def read_case(path):
    """Settings and rows of one accumulator case table."""
    path = Path(path)
    if not path.is_file():
        raise CaseError(f"{path}: no such case")
    settings = {}
    rows = []
    header = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] in ("n_int", "frac") and header is None:
            if len(words) != 2 or not words[1].isdigit():
                raise CaseError(f"{path}:{number}: bad setting")
            settings[words[0]] = int(words[1])
            continue
        if header is None:
            if words != COLUMNS:
                raise CaseError(f"{path}:{number}: header is not {' '.join(COLUMNS)}")
            header = words
            continue
        if len(words) != len(header):
            raise CaseError(f"{path}:{number}: {len(words)} fields, {len(header)} wanted")
        row = dict(zip(header, words))
        if row["event"] not in ("clock", "reset"):
            raise CaseError(f"{path}:{number}: unknown event {row['event']}")
        for name, text in row.items():
            if name == "event" or text == "-":
                continue
            if not text.isdigit():
                raise CaseError(f"{path}:{number}: {name} is not a number")
            row[name] = int(text)
        rows.append(row)
    if set(settings) != {"n_int", "frac"}:
        raise CaseError(f"{path}: n_int and frac must both be given")
    if len(rows) < 12:
        raise CaseError(f"{path}: {len(rows)} rows, 12 or more wanted")
    return settings, rows


# cocotb side

try:
    import cocotb
    from cocotb.triggers import Timer
except ImportError:
    cocotb = None


if cocotb is not None:

    async def edge(dut):
        await Timer(1, unit="ns")
        dut.clk.value = 1
        await Timer(1, unit="ns")
        dut.clk.value = 0
        await Timer(1, unit="ns")

    def read_outputs(dut):
        for name in ("carry", "modulus", "code"):
            if not getattr(dut, name).value.is_resolvable:
                raise AssertionError(f"{name} is unknown: {getattr(dut, name).value}")
        return {
            "carry": int(dut.carry.value),
            "modulus": int(dut.modulus.value),
            "code": int(dut.code.value),
            "residue": int(dut.residue.value),
        }

    @cocotb.test()
    @cocotb.parametrize(case=CASE_FILES)
    async def accumulator_sequence(dut, case):
        settings, rows = read_case(CASES / case)
        dut.clk.value = 0
        dut.n_int.value = settings["n_int"]
        dut.frac.value = settings["frac"]
        dut.gain.value = rows[0]["gain"]
        dut.coarse_step.value = rows[0]["coarse_step"]
        dut.rst_n.value = 0
        await Timer(1, unit="ns")
        after_reset = read_outputs(dut)
        assert after_reset == {"carry": 0, "modulus": settings["n_int"], "code": 0, "residue": 0}, after_reset
        dut.rst_n.value = 1
        await Timer(1, unit="ns")

        for row in rows:
            dut.gain.value = row["gain"]
            dut.coarse_step.value = row["coarse_step"]
            if row["event"] == "reset":
                await Timer(1, unit="ns")
                dut.rst_n.value = 0
                await Timer(1, unit="ns")
                got = read_outputs(dut)
                dut.rst_n.value = 1
            else:
                await edge(dut)
                got = read_outputs(dut)
            wanted = {name: row[name] for name in ("carry", "modulus", "code", "residue")}
            assert got == wanted, f"{case} step {row['step']}: got {got}, wanted {wanted}"


# pytest side

def test_tables_hold_their_own_arithmetic():
    for name in CASE_FILES:
        settings, rows = read_case(CASES / name)
        residue = 0
        for row in rows:
            if row["event"] == "reset":
                residue = 0
                continue
            assert row["residue_in"] == residue, (name, row["step"])
            assert row["sum"] == row["residue_in"] + settings["frac"]
            assert row["carry"] == row["sum"] >> 16
            assert row["residue"] == row["sum"] % 65536
            assert row["modulus"] == settings["n_int"] + row["carry"]
            assert row["product"] == row["residue_in"] * row["gain"]
            assert row["delay"] == (row["product"] + 32768) // 65536
            assert row["coarse"] * row["coarse_step"] <= row["delay"]
            assert row["coarse"] == 15 or (row["coarse"] + 1) * row["coarse_step"] > row["delay"]
            assert row["fine"] == min(row["delay"] - row["coarse"] * row["coarse_step"], 63)
            assert row["code"] == 64 * row["coarse"] + row["fine"]
            residue = row["residue"]


def test_missing_case_fails(tmp_path):
    with pytest.raises(CaseError):
        read_case(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "damage",
    [
        lambda text: text.replace("  clock  ", "  clok  ", 1),
        lambda text: text.replace("\nfrac ", "\n# frac ", 1),
        lambda text: "\n".join(text.splitlines()[:-10]) + "\n",
        lambda text: text.replace(" 26214  ", " 26x14  ", 1),
        lambda text: text.replace("coarse_step  residue_in", "coarse_step  residue", 1),
    ],
)
def test_garbled_case_fails(tmp_path, damage):
    text = (CASES / "frac_accum_6p4.txt").read_text()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(damage(text))
    with pytest.raises(CaseError):
        read_case(garbled)


def test_rtl_against_tables():
    from cocotb_tools.runner import get_runner

    build = ROOT / "build" / "logic" / "frac_accum"
    runner = get_runner("icarus")
    runner.build(
        sources=[ROOT / "rtl" / "frac_accum.sv"],
        hdl_toplevel="frac_accum",
        build_dir=build,
        timescale=("1ns", "1ps"),
        always=True,
    )
    results = runner.test(
        hdl_toplevel="frac_accum",
        test_module="test_frac_accum",
        test_dir=build,
        seed=1,
    )
    cases = ElementTree.parse(results).getroot().iter("testcase")
    outcomes = {case.get("name"): [child.tag for child in case if child.tag != "properties"] for case in cases}
    assert len(outcomes) == len(CASE_FILES), outcomes
    assert all(not tags for tags in outcomes.values()), outcomes
