import dataclasses

import numpy as np
import pytest

from benches import measure, spice
from benches.behavioural import oscillator
from benches.spice import ROOT

TABLE = [(0.2, 1.8e9), (0.35, 2.1e9), (0.5, 2.7e9)]
VCTRL = 0.4
FREQUENCY = 2.3e9
RATIO = 10
RAMP = 15e-12
STOP = 2e-6


def run_constant_control():
    corner = spice.local_corner("tt", folder=ROOT / "build" / "logic" / "behavioural" / "tt")
    netlist = corner.folder / "no_cells.spice"
    netlist.write_text("* no cells\n")
    corner = dataclasses.replace(corner, netlist=netlist)
    body = (
        f"Vctrl vctrl 0 {VCTRL}\n"
        + oscillator.oscillator_lines(TABLE)
        # a counter code model stands in for the divider
        + f".model divider d_fdiv div_factor={RATIO} high_cycles={RATIO // 2} i_count=0 rise_delay=1e-12 fall_delay=1e-12\n"
        + "adivider iclk div_digital divider\n"
        + f".model to_analog dac_bridge out_low=0 out_high={{vdd}} t_rise={RAMP:.3g} t_fall={RAMP:.3g}\n"
        + "ato_analog [iclk div_digital] [i div] to_analog\n"
        + ".options method=trap\n"
        + ".control\nset filetype=ascii\n"
        + f"tran 10p {STOP:.3g}\n"
        + "write oscillator.raw v(i) v(div)\n"
        + ".endc\n"
    )
    spice.simulate(corner, "oscillator", body)
    return spice.read_raw(corner.folder / "oscillator" / "oscillator.raw")


@pytest.fixture(scope="module")
def constant_control():
    return run_constant_control()


def test_table_is_linear_between_points():
    assert oscillator.frequency(TABLE, VCTRL) == pytest.approx(FREQUENCY, rel=1e-12)
    assert oscillator.frequency(TABLE, 0.2) == pytest.approx(1.8e9, rel=1e-12)
    assert oscillator.frequency(TABLE, 0.55) == pytest.approx(2.9e9, rel=1e-12)


def test_i_clock_edges_at_constant_control(constant_control):
    data = constant_control
    rising = measure.edges(data["time"], data["v(i)"], 0.35)
    falling = measure.edges(data["time"], data["v(i)"], 0.35, rising=False)
    period = 1 / FREQUENCY
    assert rising.size == round(STOP * FREQUENCY)
    assert oscillator.edge_error(rising, period, 0.5 * period + RAMP / 2) < 0.2e-12
    assert oscillator.edge_error(falling, period, period + RAMP / 2) < 0.2e-12


def test_divided_edges_over_two_microseconds(constant_control):
    data = constant_control
    div = measure.edges(data["time"], data["v(div)"], 0.35)
    assert div[-1] > 1.9e-6
    assert oscillator.edge_error(div, RATIO / FREQUENCY, div[0]) < 0.2e-12


def test_edge_error_catches_a_factor_of_two_and_a_swapped_edge():
    period = 1 / FREQUENCY
    rising = 0.5 * period + period * np.arange(100)
    assert oscillator.edge_error(rising, period, 0.5 * period) < 1e-18
    assert oscillator.edge_error(rising, 2 * period, 0.5 * period) > 0.2e-12
    assert oscillator.edge_error(rising, period / 2, 0.5 * period) > 0.2e-12
    assert oscillator.edge_error(rising - 0.5 * period, period, 0.5 * period) > 0.2e-12


@pytest.mark.parametrize("edges", [[], [1e-9], [2e-9, 1e-9], [1e-9, float("nan")]])
def test_edge_error_rejects_bad_edges(edges):
    with pytest.raises(measure.MeasurementError):
        oscillator.edge_error(edges, 1e-9, 0.0)


@pytest.mark.parametrize(
    "table",
    [[(0.3, 2e9)], [(0.3, 2e9), (0.2, 2.4e9)], [(0.2, 2e9), (0.2, 2.4e9)], [(0.2, 0.0), (0.4, 2e9)], [(0.2, float("nan")), (0.4, 2e9)]],
)
def test_bad_table_fails(table):
    with pytest.raises(ValueError):
        oscillator.oscillator_lines(table)


def test_lines_carry_the_table():
    text = oscillator.oscillator_lines(TABLE, vctrl="v1", clock="ck", name="vco", phase_deg=90)
    assert "cntl_array=[0.2 0.35 0.5]" in text
    assert "freq_array=[1800000000 2100000000 2700000000]" in text
    assert "init_phase=90" in text
    assert "avco v1 ck vco_model" in text
