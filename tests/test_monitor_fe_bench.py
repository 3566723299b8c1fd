import re
import shutil
import subprocess

import numpy as np
import pytest

from benches import monitor_fe, spice
from benches.measure import MeasurementError

CELL = spice.ROOT / "circuits" / "monitor_fe.sp"
FAULT = spice.ROOT / "tests" / "faults" / "monitor_fe_swapped_inputs.patch"
PORTS = ("i q ib qb sel1_2 sel1_1 sel1_0 sel2_2 sel2_1 sel2_0 skew_en trim2 trim1 trim0 en ibn_smp smp hit "
         "VDD VSS sigvt=0")


def test_window_frequency_known_answer():
    period = 3.3e-9
    edges = 0.7e-9 + period * np.arange(10)
    assert monitor_fe.window_frequency(edges, 0.0, 40e-9, settle=0.0) == pytest.approx(1 / period)
    # half the period reads twice the frequency
    assert monitor_fe.window_frequency(0.7e-9 + period / 2 * np.arange(20), 0.0, 40e-9) == pytest.approx(2 / period)


def test_window_frequency_leaves_out_a_period_that_starts_at_the_change():
    edges = np.array([16.02e-9, 18.4e-9, 21.4e-9, 24.4e-9])
    assert monitor_fe.window_frequency(edges, 16e-9, 29e-9, settle=0.3e-9) == pytest.approx(1 / 3e-9)
    assert monitor_fe.window_frequency(edges, 16e-9, 29e-9, settle=0.0) != pytest.approx(1 / 3e-9)


def test_window_frequency_counts_only_its_own_edges():
    slow = 4e-9 * np.arange(1, 5)
    fast = 16e-9 + 2e-9 * np.arange(1, 7)
    edges = np.concatenate((slow, fast))
    assert monitor_fe.window_frequency(edges, 0.0, 16e-9, settle=0.0) == pytest.approx(1 / 4e-9)
    assert monitor_fe.window_frequency(edges, 16e-9, 30e-9, settle=0.0) == pytest.approx(1 / 2e-9)


def test_window_frequency_needs_a_whole_period():
    with pytest.raises(MeasurementError):
        monitor_fe.window_frequency([5e-9], 0.0, 16e-9)
    with pytest.raises(MeasurementError):
        monitor_fe.window_frequency([], 0.0, 16e-9)


def test_code_windows_follow_the_sweep():
    windows = monitor_fe.code_windows(start=16e-9, dwell=13e-9)
    assert len(windows) == monitor_fe.CODES
    assert windows[0] == (monitor_fe.CODE0_FROM, 16e-9)
    assert windows[1] == pytest.approx((16e-9, 29e-9))
    assert windows[7] == pytest.approx((94e-9, 107e-9))


def test_frequency_range_in_either_order():
    values = [466e6, 190e6, 320e6]
    assert monitor_fe.frequency_range(values) == (190e6, 466e6)
    assert monitor_fe.frequency_range(values[::-1]) == (190e6, 466e6)


@pytest.mark.parametrize("values", [[], [300e6, np.nan], [300e6, -1.0], [300e6, 0.0]])
def test_frequency_range_of_garbled_values_fails(values):
    with pytest.raises(MeasurementError):
        monitor_fe.frequency_range(values)


def test_sampling_edges_skip_the_first_after_en():
    edges = [0.1e-9, 3e-9, 5e-9, 7e-9, 9e-9, 11e-9, 13e-9]
    assert list(monitor_fe.sampling_edges(edges, 0.3e-9)) == pytest.approx([5e-9, 7e-9, 9e-9, 11e-9])
    with pytest.raises(MeasurementError):
        monitor_fe.sampling_edges(edges[:4], 0.3e-9)


def test_source_delay_known_answer():
    assert monitor_fe.source_delay([1e-9, 3e-9], [1.04e-9, 2e-9, 3.04e-9]) == pytest.approx(40e-12)
    with pytest.raises(MeasurementError):
        monitor_fe.source_delay([1e-9, 5e-9], [1.04e-9])


def test_edge_directions_alternate_from_the_starting_level():
    assert monitor_fe.edge_directions(False) == [True, False, True, False]
    assert monitor_fe.edge_directions(True) == [False, True, False, True]


def test_placed_sources_take_each_direction_delay():
    times = monitor_fe.placed_sources([10e-9, 20e-9], [-5e-12, 5e-12], [True, False], 40e-12, 30e-12)
    assert times == pytest.approx([10e-9 - 45e-12, 20e-9 - 25e-12])
    # the delays of the two directions are not interchangeable
    swapped = monitor_fe.placed_sources([10e-9, 20e-9], [-5e-12, 5e-12], [True, False], 30e-12, 40e-12)
    assert swapped != pytest.approx(times)
    with pytest.raises(MeasurementError):
        monitor_fe.placed_sources([10e-9], [-5e-12, 5e-12], [True], 40e-12, 30e-12)


def test_arrival_offsets_take_the_case_direction():
    samples = [10e-9, 20e-9]
    rise = [9.995e-9, 30e-9]
    fall = [10.003e-9, 20.005e-9]
    offsets = monitor_fe.arrival_offsets(samples, rise, fall, [True, False])
    assert offsets == pytest.approx([-5e-12, 5e-12])
    assert monitor_fe.arrival_offsets(samples, rise, fall, [False, False])[0] == pytest.approx(3e-12)
    with pytest.raises(MeasurementError):
        monitor_fe.arrival_offsets(samples, [], fall, [True, False])


def test_decisions_read_levels_and_refuse_an_undecided_one():
    time = np.linspace(0.0, 4e-9, 401)
    wave = np.where(time < 2e-9, 0.0, 0.7)
    assert monitor_fe.decisions(time, wave, [1e-9, 3e-9], 0.7) == [0, 1]
    half = np.full_like(time, 0.35)
    with pytest.raises(MeasurementError):
        monitor_fe.decisions(time, half, [1e-9], 0.7)


def test_count_errors():
    assert monitor_fe.count_errors([1, 1, 0, 0], (1, 1, 0, 0)) == 0
    assert monitor_fe.count_errors([0, 0, 1, 1], (1, 1, 0, 0)) == 4
    assert monitor_fe.count_errors([1, 0, 0, 0], (1, 1, 0, 0)) == 1
    with pytest.raises(MeasurementError):
        monitor_fe.count_errors([1, 1, 0], (1, 1, 0, 0))


def test_skew_figures_known_answer():
    a = 1e-9 + 3e-9 * np.arange(12)
    b = a + np.where(a < 20e-9, 0.5e-12, 15.5e-12)
    path, delay = monitor_fe.skew_figures(a, b, 20e-9)
    assert path == pytest.approx(0.5e-12)
    assert delay == pytest.approx(15e-12)
    # a B edge ahead of A reads negative
    path, delay = monitor_fe.skew_figures(b, a, 20e-9)
    assert path == pytest.approx(-0.5e-12)
    assert delay == pytest.approx(-15e-12)


def test_skew_figures_of_unpaired_edges_fail():
    a = 1e-9 + 3e-9 * np.arange(12)
    with pytest.raises(MeasurementError):
        monitor_fe.skew_figures(a, a[:-1], 20e-9)
    with pytest.raises(MeasurementError):
        monitor_fe.skew_figures(a, a + 1.5e-9, 20e-9)
    with pytest.raises(MeasurementError):
        monitor_fe.skew_figures(a, a, 40e-9)


def test_parse_time():
    assert monitor_fe.parse_time("4.5261n") == pytest.approx(4.5261e-9)
    assert monitor_fe.parse_time("20p") == pytest.approx(20e-12)
    assert monitor_fe.parse_time("1e-9") == pytest.approx(1e-9)


def test_default_sources_come_from_the_deck():
    sources = monitor_fe.default_sources()
    for phase in ("i", "q"):
        assert len(sources[phase]) == 4
        assert np.all(np.diff(sources[phase]) > 1e-9)


def test_default_sources_of_a_deck_without_them_fail(tmp_path, monkeypatch):
    (tmp_path / "monitor_fe.sp").write_text("title\n.param i_edge1=1n i_edge2=2n\n.end\n")
    monkeypatch.setattr(spice, "DECKS", tmp_path)
    with pytest.raises(MeasurementError):
        monitor_fe.default_sources()


def test_a_run_without_its_waves_fails(tmp_path):
    corner = spice.local_corner("tt", folder=tmp_path)
    with pytest.raises(spice.SimulationError):
        monitor_fe.read_run(corner, "absent")
    (tmp_path / "cut").mkdir()
    (tmp_path / "cut" / "monitor_fe.raw").write_text(
        "Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(smp)\tvoltage\nValues:\n"
        "0\t0\n\t0\n1\t1e-9\n\t0.7\n"
    )
    with pytest.raises(spice.SimulationError, match="no vector"):
        monitor_fe.read_run(corner, "cut")


def test_stall_is_told_from_other_errors():
    assert monitor_fe.stalled(spice.SimulationError("run: doAnalyses: TRAN:  Timestep too small; time = 1e-9"))
    assert not monitor_fe.stalled(spice.SimulationError("run: unknown subckt"))


def cell_lines():
    return [line for line in CELL.read_text().splitlines() if line and not line.startswith("*")]


def test_cell_keeps_its_port_list():
    assert cell_lines()[0] == f".subckt monitor_fe {PORTS}"
    assert cell_lines()[-1] == ".ends monitor_fe"


def test_every_device_carries_mismatch_and_passives_their_spread():
    devices = [line for line in cell_lines() if line[0] in "NRC"]
    for line in devices:
        if line.startswith("N"):
            assert line.endswith("delvtrand={sigvt*agauss(0,1,1)}"), line
            assert " m=" not in line, line
        elif line.startswith("R"):
            assert re.search(r"\{\S+\*rscale\}$", line), line
        elif line.startswith("Cw_"):
            assert line.endswith("{cwire}"), line
        else:
            assert re.search(r"\{\S+\*cscale\}$", line), line
    assert sum(line.startswith("N") for line in devices) <= 124


def test_every_local_net_has_a_wire_load():
    ports = set(PORTS.split()[:-1])
    nets = set()
    for line in cell_lines()[1:-1]:
        fields = line.split()
        if fields[0].startswith("N"):
            nets.update(fields[1:5])
        elif fields[0][0] in "RC":
            nets.update(fields[1:3])
    wired = {line.split()[1] for line in cell_lines() if line.startswith("Cw_")}
    assert nets - ports - wired == set()


def test_the_planted_fault_swaps_one_comparator(tmp_path):
    text = FAULT.read_text()
    assert text.splitlines()[0].startswith("Deliberate test bug")
    copy = tmp_path / "circuits"
    copy.mkdir()
    shutil.copy(CELL, copy / "monitor_fe.sp")
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True)
    before = CELL.read_text().splitlines()
    after = (copy / "monitor_fe.sp").read_text().splitlines()
    changed = [(b, a) for b, a in zip(before, after) if b != a]
    assert len(before) == len(after) and len(changed) == 2
    assert changed[0][1].startswith("Na_data a_x1 ref ")
    assert changed[1][1].startswith("Na_ref a_x2 m1_data ")


def test_deck_includes_the_corner_and_holds_the_monitor_pins():
    text = (spice.DECKS / "monitor_fe.sp").read_text()
    assert ".include corner.spice" in text
    line = next(line for line in text.splitlines() if line.startswith("Xmonitor "))
    assert len(line.split()) == 22 and line.split()[-1] == "monitor_fe"
    assert "Csmp smp 0 {1f*cscale}" in text and "Chit hit 0 {1f*cscale}" in text
