from pathlib import Path
from xml.etree import ElementTree

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "mmd_cycles_tt_2p4.txt"
COLUMNS = ["modulus", "clocks", "high_clocks", "delay_ps", "fall_delay_ps"]
FREQUENCY = 2.4e9
RISE_DELAY_PS = 36.6
FALL_DELAY_PS = 42.3
SEED = 7
FIRST_EDGE = 300e-12
RESET_RELEASE = 2.0e-9


class CaseError(ValueError):
    pass


def read_cycles(path):
    """Rows of a transistor cycle table: modulus, clock count and high clocks of each div period."""
    path = Path(path)
    if not path.is_file():
        raise CaseError(f"{path}: no such case")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0] != COLUMNS:
        raise CaseError(f"{path}: header is not {' '.join(COLUMNS)}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(COLUMNS):
            raise CaseError(f"{path}:{number}: {len(words)} fields, {len(COLUMNS)} wanted")
        try:
            row = {name: int(words[i]) for i, name in enumerate(COLUMNS[:3])}
            row.update({name: float(words[i]) for i, name in enumerate(COLUMNS[3:], 3)})
        except ValueError as exc:
            raise CaseError(f"{path}:{number}: {exc}") from exc
        if not 4 <= row["modulus"] <= 15:
            raise CaseError(f"{path}:{number}: modulus {row['modulus']} out of range")
        rows.append(row)
    if len(rows) < 25:
        raise CaseError(f"{path}: {len(rows)} rows, 25 or more wanted")
    return rows


def high_clocks(modulus):
    return modulus - 2 - (modulus & 1)


# cocotb side

try:
    import cocotb
    from cocotb.triggers import Timer
    from cocotb.utils import get_sim_time
except ImportError:
    cocotb = None


if cocotb is not None:

    async def drive_clock(dut, period_fs, first_fs, cycles, rises):
        dut.clk.value = 0
        await Timer(first_fs, unit="fs")
        for _ in range(cycles):
            dut.clk.value = 1
            rises.append(get_sim_time("fs") * 1e-15)
            await Timer(period_fs // 2, unit="fs")
            dut.clk.value = 0
            await Timer(period_fs - period_fs // 2, unit="fs")

    async def watch(signal, rises, falls):
        while True:
            await signal.value_change
            if not signal.value.is_resolvable:
                raise AssertionError(f"div went unknown at {get_sim_time('fs')} fs")
            (rises if int(signal.value) else falls).append(get_sim_time("fs") * 1e-15)

    async def drive_moduli(dut, applied, changes):
        start = get_sim_time("fs") * 1e-15
        for value, time in zip(applied[1:], changes):
            await Timer(round((time - start) * 1e15), unit="fs")
            start = time
            for bit in range(4):
                getattr(dut, f"m{bit}").value = (value >> bit) & 1

    def set_modulus(dut, value):
        for bit in range(4):
            getattr(dut, f"m{bit}").value = (value >> bit) & 1

    @cocotb.test()
    async def sequence_with_random_change_times(dut):
        from benches.mmd_check import change_times, div_cycles, modulus_sequence

        period = 1 / FREQUENCY
        period_fs = round(period * 1e15)
        applied = modulus_sequence(SEED)
        first_rise = FIRST_EDGE + 5 * period + RISE_DELAY_PS * 1e-12
        changes, last_rise = change_times(applied, first_rise, period_fs * 1e-15, SEED)
        cycles = round((last_rise - FIRST_EDGE) / period) + 3

        set_modulus(dut, applied[0])
        dut.rst_n.value = 0
        clock_rises, div_rises, div_falls = [], [], []
        cocotb.start_soon(drive_clock(dut, period_fs, round(FIRST_EDGE * 1e15), cycles, clock_rises))
        cocotb.start_soon(watch(dut.div, div_rises, div_falls))
        await Timer(round(RESET_RELEASE * 1e15), unit="fs")
        assert not div_rises and int(dut.div.value) == 0, "div rose during reset"
        dut.rst_n.value = 1
        cocotb.start_soon(drive_moduli(dut, applied, changes))
        await Timer(round((last_rise + 2 * period - RESET_RELEASE) * 1e15), unit="fs")

        first_edge = min(t for t in clock_rises if t > RESET_RELEASE)
        assert div_rises[0] - first_edge == pytest.approx(RISE_DELAY_PS * 1e-12, abs=1e-15)
        measured = div_cycles(clock_rises, div_rises, div_falls)[: len(applied)]
        assert len(measured) == len(applied)
        for j, (modulus, cycle) in enumerate(zip(applied, measured)):
            assert cycle["clocks"] == modulus, f"period {j}: {cycle['clocks']} clocks at modulus {modulus}"
            assert cycle["high_clocks"] == high_clocks(modulus), f"period {j}: {cycle['high_clocks']} high clocks"
            assert cycle["delay"] == pytest.approx(RISE_DELAY_PS * 1e-12, abs=1e-15)
            assert cycle["fall_delay"] == pytest.approx(FALL_DELAY_PS * 1e-12, abs=1e-15)

        transistor = read_cycles(CASE)
        assert [row["modulus"] for row in transistor] == applied
        for j, (row, cycle) in enumerate(zip(transistor, measured)):
            assert (row["clocks"], row["high_clocks"]) == (cycle["clocks"], cycle["high_clocks"]), f"period {j}"

    @cocotb.test()
    async def reset_holds_div_low(dut):
        period_fs = round(1e15 / FREQUENCY)
        set_modulus(dut, 8)
        dut.rst_n.value = 0
        clock_rises, div_rises, div_falls = [], [], []
        cocotb.start_soon(drive_clock(dut, period_fs, round(FIRST_EDGE * 1e15), 60, clock_rises))
        cocotb.start_soon(watch(dut.div, div_rises, div_falls))
        await Timer(10 * period_fs, unit="fs")
        assert not div_rises, "div rose while rst_n was low"
        dut.rst_n.value = 1
        await Timer(20 * period_fs, unit="fs")
        assert div_rises, "div did not start after reset"
        dut.rst_n.value = 0
        await Timer(round(FALL_DELAY_PS * 1e3) + 1000, unit="fs")
        assert int(dut.div.value) == 0
        count = len(div_rises)
        await Timer(10 * period_fs, unit="fs")
        assert len(div_rises) == count, "div rose while rst_n was low"


# pytest side

def test_transistor_table_follows_the_cycle_rule():
    from benches.mmd_check import modulus_sequence

    rows = read_cycles(CASE)
    assert [row["modulus"] for row in rows] == modulus_sequence(SEED)
    for row in rows:
        assert row["clocks"] == row["modulus"]
        assert row["high_clocks"] == high_clocks(row["modulus"])


def test_high_clocks_known_answers():
    assert [high_clocks(m) for m in (6, 7, 8, 9, 10)] == [4, 4, 6, 6, 8]


def test_missing_table_fails(tmp_path):
    with pytest.raises(CaseError):
        read_cycles(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "damage",
    [
        lambda text: text.replace("high_clocks", "high", 1),
        lambda text: "\n".join(text.splitlines()[:10]) + "\n",
        lambda text: text.replace("\n      8 ", "\n      x ", 1),
        lambda text: text.replace("\n      8 ", "\n     18 ", 1),
        lambda text: text.replace("\n      9 ", "\n      9 9 ", 1),
    ],
)
def test_garbled_table_fails(tmp_path, damage):
    text = CASE.read_text()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(damage(text))
    assert garbled.read_text() != text
    with pytest.raises(CaseError):
        read_cycles(garbled)


def test_twin_in_icarus():
    from cocotb_tools.runner import get_runner

    build = ROOT / "build" / "mmd" / "behavioural"
    runner = get_runner("icarus")
    runner.build(
        sources=[ROOT / "benches" / "behavioural" / "mmd.v"],
        hdl_toplevel="mmd",
        build_dir=build,
        parameters={"RISE_DELAY_PS": RISE_DELAY_PS, "FALL_DELAY_PS": FALL_DELAY_PS},
        always=True,
    )
    results = runner.test(
        hdl_toplevel="mmd",
        test_module="test_mmd_behavioural",
        test_dir=build,
        extra_env={"PYTHONPATH": str(ROOT)},
        seed=1,
    )
    cases = ElementTree.parse(results).getroot().iter("testcase")
    outcomes = {case.get("name"): [child.tag for child in case if child.tag != "properties"] for case in cases}
    assert len(outcomes) == 2, outcomes
    assert all(not tags for tags in outcomes.values()), outcomes
