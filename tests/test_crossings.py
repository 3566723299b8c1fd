import pytest

from benches import crossings, spice

HEADER = "* ss\n.include /kit/7nm_SS.pm\n.option seed=1\n.temp 105\n.param vdd=0.665\n.param rscale=1.2\n.param cscale=1.2\n.param cwire=1.5e-16\n"


def test_every_crossing_stays_inside_the_specification_ranges():
    for name in crossings.CROSSINGS:
        base, moved = crossings.settings(name)
        assert base in ("ss", "ff") and moved


def test_crossings_move_the_named_conditions():
    assert crossings.settings("ss_cold") == ("ss", {"temp": 0})
    assert crossings.settings("ff_hot_low_supply") == ("ff", {"temp": 105, "vdd": 0.665})
    assert crossings.settings("ss_passives_low") == ("ss", {"rscale": 0.8, "cscale": 0.8})
    assert crossings.settings("ff_passives_high") == ("ff", {"rscale": 1.2, "cscale": 1.2})


def test_unknown_crossing_fails():
    with pytest.raises(ValueError):
        crossings.settings("nokit_cold")


def test_out_of_range_condition_fails(monkeypatch):
    monkeypatch.setitem(crossings.CROSSINGS, "too_hot", ("ss", {"temp": 125}))
    with pytest.raises(ValueError):
        crossings.settings("too_hot")


def test_header_takes_the_moved_values():
    text = crossings.crossing_header(HEADER, "ss_passives_low", {"rscale": 0.8, "cscale": 0.8, "temp": 0})
    assert ".param rscale=0.8" in text and ".param cscale=0.8" in text and ".temp 0" in text
    assert ".param rscale=1.2" not in text and ".temp 105" not in text
    assert "7nm_SS.pm" in text and ".param vdd=0.665" in text and text.startswith("* ss_passives_low")


def test_header_without_the_line_fails():
    with pytest.raises(spice.SimulationError):
        crossings.crossing_header(HEADER.replace(".temp 105\n", ""), "ss_cold", {"temp": 0})
    with pytest.raises(spice.SimulationError):
        crossings.crossing_header(HEADER + ".temp 25\n", "ss_cold", {"temp": 0})


def test_corner_writes_its_own_header(tmp_path):
    c = crossings.corner("ff_hot_low_supply", folder=tmp_path)
    text = c.header.read_text()
    assert c.process == "ff" and c.temp == 105 and c.vdd == 0.665 and c.rscale == 0.8
    assert "7nm_FF.pm" in text and ".temp 105" in text and ".param vdd=0.665" in text
    assert c.netlist.is_file() and ".subckt pfd " in c.netlist.read_text()


def test_misses_pick_figures_outside_their_limits():
    assert crossings.misses({"pump.reset_pulse_ps": 50.0, "dtc.range_ps": 800.0}) == []
    assert crossings.misses({"pump.reset_pulse_ps": 39.9, "dtc.range_ps": 699.0}) == ["pump.reset_pulse_ps", "dtc.range_ps"]
    assert crossings.misses({"dtc.range_ps": 699.0, "pump.reset_pulse_ps": 60.1}) == ["dtc.range_ps", "pump.reset_pulse_ps"]
    assert crossings.misses({"vco.fout_low_ghz": 1.7, "vco.fout_high_ghz": 2.3}) == ["vco.fout_low_ghz", "vco.fout_high_ghz"]


def test_a_figure_that_is_not_a_number_is_a_miss():
    assert crossings.misses({"pump.reset_pulse_ps": float("nan")}) == ["pump.reset_pulse_ps"]


def test_unknown_block_fails():
    assert crossings.main(["nokit"]) == 2
