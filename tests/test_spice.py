import pytest

from benches import spice
from benches.spice import SimulationError


GOOD = """Circuit: bench
tq                  =   1.40670e-10
delay_ps = 41.5
"""


def test_values_are_read():
    values = spice.parse_log(GOOD, ["tq", "delay_ps"], "bench")
    assert values["tq"] == pytest.approx(1.4067e-10)
    assert values["delay_ps"] == pytest.approx(41.5)


def test_missing_value_fails():
    with pytest.raises(SimulationError):
        spice.parse_log(GOOD, ["tq", "range_ps"], "bench")


@pytest.mark.parametrize(
    "line",
    [
        "Error: no such vector v(out)",
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09",
        "tran simulation(s) aborted",
        "Error on line 12 or its substitute:",
        "measure tq failed!",
        "/tmp/run/loop_logic.vvp: Unable to open input file.",
        "Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 2/0.",
    ],
)
def test_errors_fail(line):
    with pytest.raises(SimulationError):
        spice.parse_log(GOOD + line + "\n", ["tq"], "bench")


def test_exit_code_fails():
    with pytest.raises(SimulationError):
        spice.parse_log(GOOD, ["tq"], "bench", returncode=1)


def test_raw_file_cut_short_fails(tmp_path):
    raw = tmp_path / "cut.raw"
    raw.write_text("Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0\n\t1\n 1\t1e-12\n")
    with pytest.raises(SimulationError):
        spice.read_raw(raw)


def test_raw_file_known_answer(tmp_path):
    raw = tmp_path / "ok.raw"
    raw.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0\n\t0.1\n 1\t1e-12\n\t0.7\n")
    data = spice.read_raw(raw)
    assert list(data["v(a)"]) == [0.1, 0.7]
    assert list(data["time"]) == [0.0, 1e-12]


def test_not_a_raw_file_fails(tmp_path):
    raw = tmp_path / "bad.raw"
    raw.write_text("garbage\n")
    with pytest.raises(SimulationError):
        spice.read_raw(raw)
