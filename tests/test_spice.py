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



CHAIN = """
.param sigvt=0
Vdd vdd 0 {{vdd}}
Vsource source 0 pulse(0 {{vdd}} 30p 20p 20p 1.8n 4n)
Rsource source a {{1k*rscale}}
Np1 b a vdd vdd pmos_lvt l=20n nfin=2 delvtrand={{sigvt*agauss(0,1,1)}}
Nn1 b a 0 0 nmos_lvt l=20n nfin=2 delvtrand={{sigvt*agauss(0,1,1)}}
Np2 c b vdd vdd pmos_lvt l=20n nfin=4 delvtrand={{sigvt*agauss(0,1,1)}}
Nn2 c b 0 0 nmos_lvt l=20n nfin=4 delvtrand={{sigvt*agauss(0,1,1)}}
Np3 d c vdd vdd pmos_lvt l=20n nfin=16 delvtrand={{sigvt*agauss(0,1,1)}}
Nn3 d c 0 0 nmos_lvt l=20n nfin=16 delvtrand={{sigvt*agauss(0,1,1)}}
Np4 e d vdd vdd pmos_lvt l=20n nfin=4 delvtrand={{sigvt*agauss(0,1,1)}}
Nn4 e d 0 0 nmos_lvt l=20n nfin=4 delvtrand={{sigvt*agauss(0,1,1)}}
Ca a 0 {{cwire}}
Cb b 0 {{cwire}}
Cc c 0 {{cwire}}
Cd d 0 {{cwire}}
Ce e 0 {{cwire}}
.options method=trap {options}
.tran 1p 4.5n 0 {largest}
.meas tran rise trig v(a) val={{vdd/2}} rise=1 targ v(d) val={{vdd/2}} fall=1
.meas tran fall trig v(a) val={{vdd/2}} fall=1 targ v(d) val={{vdd/2}} rise=1
"""


def test_long_steps_keep_edge_times(tmp_path):
    corner = spice.local_corner("tt", folder=tmp_path)
    fine = spice.simulate(corner, "fine", CHAIN.format(options="", largest="1p"), ["rise", "fall"])
    long = spice.simulate(corner, "long", CHAIN.format(options="", largest="50p"), ["rise", "fall"])
    assert 5e-12 < fine["rise"] < 40e-12
    assert 5e-12 < fine["fall"] < 40e-12
    assert long["rise"] == pytest.approx(fine["rise"], abs=0.2e-12)
    assert long["fall"] == pytest.approx(fine["fall"], abs=0.2e-12)


def test_default_charge_tolerance_stalls(tmp_path):
    # ngspice's own defaults, restored by the deck, abort at the second input edge
    corner = spice.local_corner("tt", folder=tmp_path)
    with pytest.raises(SimulationError, match="(?i)timestep too small"):
        spice.simulate(corner, "stall", CHAIN.format(options="chgtol=1e-14 trtol=7", largest="20p"), ["rise", "fall"])


def test_start_up_file_sets_step_control(tmp_path):
    text = spice.SPICEINIT.format(osdi="bsimcmg.osdi")
    options = dict(
        item.split("=") for line in text.splitlines() if line.startswith("option ") for item in line.split()[1:]
    )
    assert float(options["chgtol"]) == pytest.approx(1e-16)
    assert float(options["trtol"]) == pytest.approx(1.0)
    assert "set num_threads=1" in text


def deck_corner(tmp_path, monkeypatch, name, text):
    decks = tmp_path / "decks"
    decks.mkdir(parents=True, exist_ok=True)
    (decks / f"{name}.sp").write_text(text)
    monkeypatch.setattr(spice, "DECKS", decks)
    return spice.local_corner("tt", folder=tmp_path / "run")


def resistor_deck(parameters):
    return f"""resistor divider
{parameters}
Vin top 0 {{vdd}}
Rtop top mid {{rtop}}
Rbottom mid 0 1k
.control
op
print v(mid)
quit
.endc
.end
"""


RESISTOR_DECK = resistor_deck(".param rtop=1k\n.include corner.spice")


def test_run_deck_sets_parameters_over_the_defaults(tmp_path, monkeypatch):
    corner = deck_corner(tmp_path, monkeypatch, "divider", RESISTOR_DECK)
    by_default = spice.run_deck(corner, "plain", "divider", measures=["v(mid)"])
    assert by_default["v(mid)"] == pytest.approx(0.35, rel=1e-6)
    raised = spice.run_deck(corner, "raised", "divider", params={"rtop": "3k"}, measures=["v(mid)"], seed=7)
    assert raised["v(mid)"] == pytest.approx(0.175, rel=1e-6)
    assert ".option seed=7" in (tmp_path / "run" / "raised" / "corner.spice").read_text()


def test_run_deck_without_its_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "DECKS", tmp_path)
    corner = spice.local_corner("tt", folder=tmp_path / "run")
    with pytest.raises(spice.SimulationError, match="no deck"):
        spice.run_deck(corner, "missing", "absent")


def test_by_hand_start_up_file_is_the_benches_own():
    assert (spice.DECKS / ".spiceinit").read_text() == spice.SPICEINIT.format(osdi=spice.OSDI)


def test_by_hand_corner_includes_every_block():
    text = (spice.DECKS / "corner.spice").read_text()
    for block in spice.BLOCKS:
        assert f".include ../../circuits/{block}.sp" in text


MISMATCH_DECK = resistor_deck(".param spread=0.1\n.include corner.spice\n.param rtop={1k*(1+spread*agauss(0,1,1))}")


def test_run_deck_seed_sets_the_draws(tmp_path, monkeypatch):
    corner = deck_corner(tmp_path, monkeypatch, "random", MISMATCH_DECK)
    first = spice.run_deck(corner, "first", "random", measures=["v(mid)"], seed=3)["v(mid)"]
    again = spice.run_deck(corner, "again", "random", measures=["v(mid)"], seed=3)["v(mid)"]
    other = spice.run_deck(corner, "other", "random", measures=["v(mid)"], seed=4)["v(mid)"]
    header = spice.run_deck(corner, "header", "random", measures=["v(mid)"])["v(mid)"]
    assert first == again
    assert abs(first - other) > 1e-4
    assert abs(first - header) > 1e-4
    assert (tmp_path / "run" / "other" / "corner.spice").read_text().lower().count(".option seed") == 1
