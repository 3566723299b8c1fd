import numpy as np
import pytest
from scipy.optimize import brentq

from benches import blocks, measure
from benches import model as bench
from benches.spice import Corner
from tests.oscillator import fake_ring

FREQUENCIES = blocks.FILTER_FREQUENCIES


def corner(vdd=0.7):
    return Corner("tt", "tt", vdd, 25, 1.0, 1.0, 1.5e-16, None, None, None)


@pytest.mark.parametrize("r, c1, c2", [(4e3, 90e-12, 4.5e-12), (4.8e3, 108e-12, 5.4e-12), (4e3, 90e-12, 45e-12)])
def test_fit_filter_recovers_known_passives(r, c1, c2):
    admittance = blocks.filter_model(r, c1, c2, FREQUENCIES)
    fitted = blocks.fit_filter(FREQUENCIES, admittance)
    assert fitted == pytest.approx((r, c1, c2), rel=1e-6)


def test_fit_filter_keeps_c1_and_c2_apart():
    small = blocks.fit_filter(FREQUENCIES, blocks.filter_model(4e3, 90e-12, 4.5e-12, FREQUENCIES))
    swapped = blocks.fit_filter(FREQUENCIES, blocks.filter_model(4e3, 4.5e-12, 90e-12, FREQUENCIES))
    assert small[2] == pytest.approx(4.5e-12, rel=1e-6)
    assert swapped[2] == pytest.approx(90e-12, rel=1e-6)


@pytest.mark.parametrize(
    "admittance",
    [
        np.full(len(FREQUENCIES), np.nan + 0j),
        np.ones(len(FREQUENCIES)) * (1e-3 + 0j),
        -blocks.filter_model(4e3, 90e-12, 4.5e-12, FREQUENCIES),
        blocks.filter_model(4e3, 90e-12, 4.5e-12, FREQUENCIES)[:2],
    ],
)
def test_fit_filter_refuses_a_garbled_admittance(admittance):
    with pytest.raises(measure.MeasurementError):
        blocks.fit_filter(FREQUENCIES[: len(admittance)] if len(admittance) < 3 else FREQUENCIES, admittance)


def fake_table(curved=False):
    if curved:
        return {b: 3.3e9 / (1 + 0.03 * b + 0.002 * b**2) for b in range(32)}
    return {b: 2.6e9 - 0.05e9 * b for b in range(32)}


def nearer_of_the_bracket(table, target):
    """The band the logic keeps, found by reading every band: of the two whose frequencies
    bracket the target, the nearer, or an end band."""
    if table[0] <= target:
        return 0
    if table[31] > target:
        return min((30, 31), key=lambda b: abs(table[b] - target))
    fast = max(b for b in range(32) if table[b] > target)
    return min((fast, fast + 1), key=lambda b: abs(table[b] - target))


@pytest.mark.parametrize("curved", [False, True])
@pytest.mark.parametrize("target", [0.9e9, 1.2e9, 1.6e9, 2.0e9, 2.33e9, 2.36e9, 2.38e9, 2.40e9, 2.6e9, 3.5e9])
def test_band_search_finds_the_nearer_band_of_the_bracket(monkeypatch, target, curved):
    table = fake_table(curved)
    fake_ring(monkeypatch, lambda band, v: 2 * table[band])
    assert blocks.choose_band(blocks.MidWindow(corner()), target) == nearer_of_the_bracket(table, target)


@pytest.mark.parametrize("target, expected", [(2.40e9, 4), (2.33e9, 5), (2.38e9, 4), (2.36e9, 5)])
def test_band_search_known_answers(monkeypatch, target, expected):
    table = {b: 2.6e9 - 0.05e9 * b for b in range(32)}
    fake_ring(monkeypatch, lambda band, v: 2 * table[band])
    assert blocks.choose_band(blocks.MidWindow(corner()), target) == expected


@pytest.mark.parametrize(
    "table, expected, most",
    [
        (fake_table(), [20, 12, 4], 15),
        ({b: 3.3e9 / (1 + 0.035 * b) for b in range(32)}, [30, 19, 11], 9),
    ],
)
def test_band_search_simulates_each_band_once_for_all_channels(monkeypatch, table, expected, most):
    runs = fake_ring(monkeypatch, lambda band, v: 2 * table[band])
    mid_window = blocks.MidWindow(corner())
    bands = [blocks.choose_band(mid_window, target) for target in (1.6e9, 2.0e9, 2.4e9)]
    calls = [run["band"] for run in runs]
    assert bands == expected
    assert len(calls) == len(set(calls))
    assert len(calls) <= most
    # only the first run is kicked, and every later one starts from a band run before it
    assert runs[0]["start"] is None and all(run["start"] is not None for run in runs[1:])
    assert all(run["periods"] == blocks.TABLE_PERIODS for run in runs)


def test_table_vctrl_from_a_known_line():
    table = [(0.35, 2.0e9), (0.5, 2.0e9 * (1 + 0.4 * 0.15))]
    assert blocks.table_vctrl(table, 2.06e9)[2] == pytest.approx(0.425)
    assert blocks.table_vctrl([(0.2, 1.9e9), (0.35, 2.0e9)], 1.95e9)[2] == pytest.approx(0.275)


@pytest.mark.parametrize(
    "table", [[(0.35, 2.0e9)], [(0.35, 2.0e9), (0.5, float("nan"))], [(0.35, 2.1e9), (0.5, 2.0e9)], [(0.5, 2.0e9), (0.35, 1.9e9)]]
)
def test_table_vctrl_refuses_a_garbled_table(table):
    with pytest.raises(measure.MeasurementError):
        blocks.table_vctrl(table, 2.0e9)


def test_table_vctrl_refuses_a_target_off_the_table():
    with pytest.raises(bench.SimulationError):
        blocks.table_vctrl([(0.35, 2.0e9), (0.5, 2.1e9)], 1.99e9)


def curve(band, v):
    # curved, with a kink at 0.36 V
    shape = 1 + 0.5 * (v - 0.35) + 2.0 * (v - 0.35) ** 2 + 9.0 * max(v - 0.36, 0) ** 2
    return 2 * 2.6e9 * (1 - 0.05 * band) * shape


@pytest.mark.parametrize("target", [2.27e9, 2.38e9, 2.40e9, 2.45e9, 2.52e9])
def test_tuning_point_finds_vctrl_and_slope_on_a_kinked_band(monkeypatch, target):
    runs = fake_ring(monkeypatch, curve)
    point = blocks.tuning_point(corner(), blocks.MidWindow(corner()), target / 250e6)
    calls = [(run["band"], round(run["vctrl"], 6)) for run in runs]

    band = point["band"]
    true_vctrl = brentq(lambda v: curve(band, v) / 2 - target, 0.2, 0.5)
    slope = (curve(band, true_vctrl + 1e-7) - curve(band, true_vctrl - 1e-7)) / 2e-7 / 2
    assert point["vctrl"] == pytest.approx(true_vctrl, abs=0.5e-3)
    assert point["k_f"] == pytest.approx(slope / target, rel=0.01)
    assert len([c for c in calls if c[0] == band and c[1] in (0.2, 0.5)]) == 1
    # the last close pair brackets vctrl, measures longer and starts from the band's own runs
    pair = runs[-2:]
    assert pair[0]["vctrl"] <= point["vctrl"] <= pair[1]["vctrl"]
    assert [run["periods"] for run in pair] == [blocks.LOCAL_PERIODS] * 2
    assert all(run["start"]["distance"][0] == 0 for run in pair)


def test_tuning_point_places_the_pair_once_on_a_straight_band(monkeypatch):
    runs = fake_ring(monkeypatch, lambda band, v: 2 * 2.6e9 * (1 - 0.05 * band) * (1 + 0.5 * (v - 0.35)))
    point = blocks.tuning_point(corner(), blocks.MidWindow(corner()), 2.4e9 / 250e6)
    pairs = [run for run in runs if run["periods"] == blocks.LOCAL_PERIODS]
    assert len(pairs) == 2
    assert point["k_f"] == pytest.approx(2.6e9 * (1 - 0.05 * point["band"]) * 0.5 / 2.4e9, rel=1e-9)


def test_band_table_interpolates_in_period_between_search_runs(monkeypatch):
    periods = {b: 1 / (2.6e9) * (1 + 0.02 * b) for b in range(32)}
    fake_ring(monkeypatch, lambda band, v: 2 / periods[band])
    mid_window = blocks.MidWindow(corner())
    band = blocks.choose_band(mid_window, 2.0e9)
    assert 0 in mid_window.seen and 31 in mid_window.seen and len(mid_window.seen) < 6
    volts = (0.2, 0.25, 0.3, 0.34, 0.35, 0.36, 0.4, 0.5)
    kept = {band: [(v, shaped(1 / periods[band], v)) for v in volts]}
    frequencies, _, _ = bench.band_table(mid_window, kept, {}, 0.35)
    assert frequencies == pytest.approx([1 / periods[b] for b in range(32)], rel=1e-9)
    shifted, _, _ = bench.band_table(mid_window, kept, {}, 0.36)
    unseen = next(b for b in range(32) if b not in mid_window.seen)
    # every band moves to the new mid tap along the same shape, the fitted band's own
    assert shifted[band] == pytest.approx(shaped(frequencies[band], 0.36), rel=1e-9)
    assert shifted[unseen] / frequencies[unseen] == pytest.approx(shifted[band] / frequencies[band], rel=1e-9)


def test_rows_print_a_name_once_for_each_channel(capsys):
    rows = bench.Rows()
    rows.add("bandwidth_mhz", 2.4)
    rows.add("bandwidth_mhz", 2.5)
    assert list(rows.items()) == [("bandwidth_mhz", 2.4), ("bandwidth_mhz", 2.5)]
    with pytest.raises(bench.SimulationError):
        rows.add("phase_margin_deg", float("nan"))


def test_a_missing_part_is_named():
    with pytest.raises(bench.MissingPart, match="benches.nosuchbench.sources"):
        bench.part("benches.nosuchbench", "sources")
    with pytest.raises(bench.MissingPart, match="model.loop.nosuchfunction"):
        bench.part("model.loop", "nosuchfunction")
    assert bench.part("model.loop", "crossover_hz") is not None


def test_coarse_inl_from_tap_delays():
    dtc_values = (1.8e-12, 40e-12, 150e-12)
    delays = [150e-12 + 4 * 40e-12 + 1e-12, 150e-12 + 8 * 40e-12 - 0.5e-12, 150e-12 + 12 * 40e-12]
    inl = bench.inl_from_taps((4, 8, 12), delays, dtc_values)
    assert inl.size == 1024
    assert inl[4 << 6] == pytest.approx(1e-12)
    assert inl[(4 << 6) | 63] == pytest.approx(1e-12)
    assert inl[6 << 6] == pytest.approx(0.25e-12)
    assert inl[8 << 6] == pytest.approx(-0.5e-12)
    assert inl[0] == 0 and inl[15 << 6] == 0


def test_coarse_inl_refuses_a_missing_delay():
    with pytest.raises(measure.MeasurementError):
        bench.inl_from_taps((4, 8, 12), [1e-10, float("nan"), 3e-10], (1.8e-12, 40e-12, 150e-12))
    with pytest.raises(measure.MeasurementError):
        bench.inl_from_taps((4, 8, 12), [1e-10, 2e-10], (1.8e-12, 40e-12, 150e-12))


def test_coarse_inl_refuses_a_tap_not_simulated():
    delays = {4 << 6: 3.1e-10, 12 << 6: 6.3e-10}
    with pytest.raises(measure.MeasurementError):
        bench.coarse_inl(delays, (1.8e-12, 40e-12, 150e-12))


def cold_starts(*outcomes):
    return [{"cal_fail": 0 if t is not None else 1, "lock_time_us": t} for t in outcomes]


def test_lock_times_print_every_channel_when_all_lock(capsys):
    rows = bench.Rows()
    times = [bench.lock_time(rows, r, s) for r, s in zip((6.4, 8.0), cold_starts(11.6, 9.2))]
    bench.add_lock_times(rows, times)
    assert list(rows.items()) == [("lock_time_us", 11.6), ("lock_time_us", 9.2)]
    assert "not printed" not in capsys.readouterr().out


@pytest.mark.parametrize("outcomes, failed", [((11.6, None, 9.2), 8.0), ((None, 11.6, 9.2), 6.4), ((11.6, 9.2, None), 9.6)])
def test_one_failed_cold_start_prints_no_lock_time(capsys, outcomes, failed):
    rows = bench.Rows()
    times = [bench.lock_time(rows, r, s) for r, s in zip((6.4, 8.0, 9.6), cold_starts(*outcomes))]
    bench.add_lock_times(rows, times)
    assert list(rows.items()) == []
    out = capsys.readouterr().out
    assert f"# lock_time_us not printed: no lock on channel {failed} (cal_fail 1)" in out
    assert out.count("not printed: no lock") == 1


def test_a_lock_with_no_time_counts_as_a_failure(capsys):
    rows = bench.Rows()
    times = [bench.lock_time(rows, 8.0, {"cal_fail": 0, "lock_time_us": None}), 9.0]
    bench.add_lock_times(rows, times)
    assert list(rows.items()) == []
    assert "no lock on channel 8.0 (cal_fail 0)" in capsys.readouterr().out


def test_no_cold_starts_print_no_lock_time():
    rows = bench.Rows()
    bench.add_lock_times(rows, [])
    assert list(rows.items()) == []


def mmd_waves(clocks_per_period, delay=36e-12, frequency=2.4e9, vdd=0.7):
    period = 1 / frequency
    time = np.arange(0, blocks.MMD_RELEASE + (blocks.MMD_MODULUS + 2) * period, 0.1e-12)
    clock_rises = 0.3e-9 + period * np.arange(40)
    clock = np.where(((time - 0.3e-9) % period < period / 2) & (time >= 0.3e-9), vdd, 0.0)
    launches = clock_rises[clock_rises > blocks.MMD_RELEASE][[1, 1 + clocks_per_period]]
    div = np.zeros_like(time)
    for launch in launches:
        div[(time >= launch + delay) & (time < launch + delay + 4 * period)] = vdd
    return time, clock, div


@pytest.mark.parametrize("delay", [36e-12, 18e-12])
def test_mmd_delay_from_the_first_div_period(monkeypatch, delay):
    asked = {}

    def simulate(corner, name, frequency, stop):
        asked.update(frequency=frequency, stop=stop)
        return mmd_waves(blocks.MMD_MODULUS, delay)

    monkeypatch.setattr(blocks, "mmd_waves", simulate)
    assert blocks.mmd_delay(corner(), 2.4e9) == pytest.approx(delay, abs=0.2e-12)
    assert asked["stop"] == pytest.approx(blocks.MMD_RELEASE + (blocks.MMD_MODULUS + 2) / 2.4e9)


def test_mmd_delay_refuses_a_wrong_count(monkeypatch):
    monkeypatch.setattr(blocks, "mmd_waves", lambda *a: mmd_waves(blocks.MMD_MODULUS - 1))
    with pytest.raises(bench.SimulationError):
        blocks.mmd_delay(corner(), 2.4e9)


def test_mmd_delay_refuses_a_single_div_edge(monkeypatch):
    time, clock, div = mmd_waves(blocks.MMD_MODULUS)
    div[time > 2.5e-9] = 0.0
    monkeypatch.setattr(blocks, "mmd_waves", lambda *a: (time, clock, div))
    with pytest.raises(measure.MeasurementError):
        blocks.mmd_delay(corner(), 2.4e9)


def test_mmd_delay_deck_holds_the_modulus_and_quits():
    deck = blocks.mmd_delay_deck(2.4e9, 5e-9, blocks.MMD_STEP)
    assert "Xmmd clk m0 m1 m2 m3 rst_n div mmd_supply 0 mmd" in deck
    assert blocks.MMD_OPTIONS in deck and deck.rstrip().endswith("quit\n.endc")
    levels = {line.split()[0]: line for line in deck.splitlines() if line.startswith("Vm")}
    for bit in range(4):
        complement = 1 - (blocks.MMD_MODULUS >> bit & 1)
        assert f"{{{complement}*vdd}}" in levels[f"Vm{bit}"]
    assert all(f"Cwire_{net} {net} 0 {{cwire}}" in deck for net in ("clk", "div", "rst_n"))
    # the run stops on the second div rise after release, which closes the measured period
    assert f".meas tran closing_rise when v(div)={{vdd/2}} rise=2 td={blocks.MMD_RELEASE:.4e}" in deck
    assert "autostop" in deck.split(".options", 1)[1].splitlines()[0]


def test_mmd_waves_fail_without_a_waveform(monkeypatch, tmp_path):
    folder = Corner("tt", "tt", 0.7, 25, 1.0, 1.0, 1.5e-16, None, None, tmp_path)
    monkeypatch.setattr(blocks.spice, "simulate", lambda *a, **k: {})
    with pytest.raises(bench.SimulationError):
        blocks.mmd_waves(folder, "mmd_delay", 2.4e9, 5e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_each_channel_takes_its_own_currents_and_code(monkeypatch, order):
    def pump_currents(c, values):
        return [[8e-6 * 1.155**k * (1 + 0.1 * (v - 0.3)) for k in range(8)] for v in values]

    monkeypatch.setattr(blocks, "pump_currents", pump_currents)
    points = [{"vctrl": 0.30, "k_f": 0.9}, {"vctrl": 0.40, "k_f": 0.45}][::order]
    found = blocks.with_currents(corner(), [dict(p) for p in points])
    for point in found:
        row = pump_currents(None, [point["vctrl"]])[0]
        assert point["currents"] == pytest.approx(row)
        assert (point["icp_code"], point["icp"]) == blocks.nearest_code(row, blocks.icp_target(corner(), point["k_f"]))
    codes = {p["k_f"]: p["icp_code"] for p in found}
    assert codes[0.45] > codes[0.9]


SHAPE = [0.7, -0.8, -18.0, 80.0, 280.0, -1960.0]


def shaped(level, v, v_mid=0.35, shape=SHAPE):
    return level * bench.shape_ratio(shape, v - v_mid)


def test_fitted_shape_recovers_a_known_polynomial():
    volts = [0.2, 0.24, 0.3, 0.33, 0.35, 0.37, 0.4, 0.45, 0.5]
    level, shape, misfit = bench.fitted_shape([(v, shaped(2.1e9, v)) for v in volts], 0.35)
    assert level == pytest.approx(2.1e9, rel=1e-9)
    assert shape == pytest.approx(SHAPE, rel=1e-5)
    assert misfit < 1e-9
    # a mid tap 10 mV off the runs' middle moves the level along the shape
    level, _, _ = bench.fitted_shape([(v, shaped(2.1e9, v)) for v in volts], 0.36)
    assert level == pytest.approx(shaped(2.1e9, 0.36), rel=1e-9)


@pytest.mark.parametrize("points", [[(0.3, 2e9), (0.4, 2.1e9)], [(0.3, 2e9), (0.35, float("nan")), (0.4, 2.1e9)],
                                    [(0.3, 2e9), (0.35, -1.0), (0.4, 2.1e9)]])
def test_fitted_shape_refuses_too_few_or_garbled_points(points):
    with pytest.raises(measure.MeasurementError):
        bench.fitted_shape(points, 0.35)


def test_borrowed_level_and_its_misfit():
    points = [(v, shaped(1.9e9, v)) for v in (0.3, 0.35, 0.4)]
    level, misfit = bench.borrowed_level(points, SHAPE, 0.35)
    assert level == pytest.approx(1.9e9, rel=1e-12) and misfit < 1e-12
    points[2] = (0.4, points[2][1] * 1.001)
    assert bench.borrowed_level(points, SHAPE, 0.35)[1] == pytest.approx(0.00067, rel=0.05)


def test_band_table_fits_one_shape_and_fills_every_band():
    class Window:
        vmid = 0.35
        seen = {0: 3.0e9, 2: 2.8e9, 4: 2.6e9, 6: 2.4e9, 31: 1.0e9}

    kept = {2: [(v, shaped(2.8e9, v)) for v in (0.2, 0.25, 0.3, 0.35, 0.4, 0.5)],
            6: [(v, shaped(2.4e9, v)) for v in (0.2, 0.3, 0.33, 0.35, 0.37, 0.4, 0.5)]}
    others = {3: [(v, shaped(2.7e9, v)) for v in (0.3, 0.35, 0.4)]}
    frequencies, shapes, notes = bench.band_table(Window(), kept, others, 0.35)
    assert len(frequencies) == len(shapes) == 32
    assert frequencies[2] == pytest.approx(2.8e9, rel=1e-9) and frequencies[3] == pytest.approx(2.7e9, rel=1e-9)
    assert frequencies[6] == pytest.approx(2.4e9, rel=1e-9)
    assert frequencies[4] == pytest.approx(2.6e9) and frequencies[0] == pytest.approx(3.0e9)
    # band 1 was never run: its period lies midway between bands 0 and 2
    assert 1 / frequencies[1] == pytest.approx((1 / 3.0e9 + 1 / 2.8e9) / 2)
    assert all(shape == pytest.approx(SHAPE, rel=1e-5) for shape in shapes)
    assert any(note.startswith("one degree-6 shape through the 13 runs of bands 2, 6") for note in notes)


@pytest.mark.parametrize("kept", [{}, {2: [(v, shaped(2.8e9, v)) for v in (0.2, 0.25, 0.3, 0.34, 0.36, 0.4, 0.5)]}])
def test_band_table_needs_a_band_run_across_the_window_and_at_mid(kept):
    class Window:
        vmid = 0.35
        seen = {2: 2.8e9}

    with pytest.raises(measure.MeasurementError):
        bench.band_table(Window(), kept, {}, 0.35)


def test_other_band_of_the_pair():
    table = {4: 2.5e9, 5: 2.4e9, 6: 2.3e9, 0: 3e9, 31: 1e9}
    assert bench.other_band(table.get, 5, 2.35e9) == 6
    assert bench.other_band(table.get, 5, 2.45e9) == 4
    assert bench.other_band(table.get, 0, 3.1e9) is None
    assert bench.other_band(table.get, 31, 0.9e9) is None


def bench_plant(**changes):
    from tests.test_model_plant import plant_values

    return plant_values(band_shape=[SHAPE] * 32, **changes)


def test_true_counts_and_lock_point_known_answers():
    plant = bench_plant()
    counts = bench.true_counts(plant, 3, 8.0)
    frequency = 2.6e9 * 0.97**3
    assert len(counts) == 2
    assert counts[0] == pytest.approx(1536 * shaped(frequency, 0.2) / 2e9)
    assert counts[1] == pytest.approx(1536 * shaped(frequency, 0.5) / 2e9)
    vctrl, k_f = bench.lock_point(plant, 3, shaped(frequency, 0.38) / 250e6)
    assert vctrl == pytest.approx(0.38, abs=1e-9)
    from model.plant import TuningCurve
    assert k_f == pytest.approx(TuningCurve(plant, 3).k_f(0.38))
    with pytest.raises(measure.MeasurementError):
        bench.lock_point(plant, 3, 20.0)


def test_kf_read_takes_the_worst_phase_and_refuses_counts_off_the_plant(capsys):
    plant = bench_plant()
    ratio = shaped(2.6e9 * 0.97**3, 0.38) / 250e6
    counts = bench.true_counts(plant, 3, ratio)
    rows = bench.Rows()
    result = {"band": 3, "low_count": round(counts[0]), "high_count": round(counts[1])}
    bench.kf_read(rows, plant, ratio, result)
    from tests.logic.plants import split_ratio
    from model import trim

    n_int, frac = split_ratio(ratio)
    _, local = bench.lock_point(plant, 3, ratio)
    worst = trim.worst_phase(counts, n_int, frac, plant.v_high - plant.v_low, local)[0]
    assert rows == [("kf_read_error_pct", pytest.approx(abs(worst) * 100))]
    with pytest.raises(measure.MeasurementError):
        bench.kf_read(bench.Rows(), plant, ratio, {**result, "high_count": result["high_count"] + 2})


def design_plant(rho, tau, k_f=0.1):
    """Bands bent as the trim's design curve in tap spacings of 150 mV, 3% apart."""
    from tests.test_model_plant import plant_values

    half = 0.15
    return plant_values(band_shape=[[k_f, k_f * tau / half, -k_f * rho / half**2]] * 32)


def test_trim_fit_is_zero_on_straight_bands_and_finds_a_design_curve():
    straight = design_plant(0.0, 0.0)
    points = bench.channel_lock_points(straight, bench.SWEEP_CHANNELS, 0.13)
    assert len(points) > 200 and all(abs(v - 0.35) <= 0.13 for *_, v in points)
    assert bench.fitted_trim(straight, points) == (pytest.approx(0.0, abs=1e-6), pytest.approx(0.0, abs=1e-6))
    # the straight line's lock point leans the tilt by a few units, the shape by less
    for tau in (-0.03, 0.03):
        bent = design_plant(0.05, tau)
        shape, tilt = bench.fitted_trim(bent, bench.channel_lock_points(bent, bench.SWEEP_CHANNELS, 0.13))
        assert shape == pytest.approx(0.05 * 1024, abs=2) and tilt == pytest.approx(tau * 1024, abs=5)


def test_channel_read_error_is_small_at_the_plants_own_shape_and_picks_the_worst_in_both_orders():
    bent = design_plant(0.05, -0.03)
    points = bench.channel_lock_points(bent, bench.SWEEP_CHANNELS, 0.13)
    matched, _ = bench.channel_read_error(bent, points, 51, -31)
    flipped, _ = bench.channel_read_error(bent, points, 51, 31)
    assert matched < 0.07 and flipped > 2 * matched
    forward = bench.channel_read_error(bent, points, 51, 31)
    backward = bench.channel_read_error(bent, points[::-1], 51, 31)
    assert forward == backward and forward[0] > bench.channel_read_error(bent, points[:10], 51, 31)[0]


def test_trim_rows_print_the_fit_and_the_worst_read(capsys):
    rows = bench.Rows()
    bench.add_trim_rows(rows, design_plant(0.05, -0.03))
    names = [name for name, _ in rows]
    assert names == ["trim_shape_fitted", "trim_tilt_fitted", "kf_read_every_channel_pct"]
    assert rows[0][1] == pytest.approx(51.2, abs=2) and 0 < rows[2][1] < 100
    assert "pump trim: over channels 6.4 to 9.6" in capsys.readouterr().out


def test_trim_fit_refuses_a_plant_that_reaches_no_channel():
    far = design_plant(0.0, 0.0)
    far.band_frequency = [f * 3 for f in far.band_frequency]
    with pytest.raises(measure.MeasurementError):
        bench.channel_lock_points(far, bench.SWEEP_CHANNELS, 0.13)
    with pytest.raises(measure.MeasurementError):
        bench.fitted_trim(far, [(8.0, 3, 0.35)])


def test_offsets_follow_the_dtc_edges(monkeypatch):
    delays = {0: 180e-12, 63: 306e-12, 1023: 1000e-12}
    monkeypatch.setattr(bench.blocks, "dtc_edges", lambda c: {"delays": delays})
    asked = {}

    def static_offsets(c, seeds, feedback, lead):
        asked.update(seeds=seeds, feedback=feedback, lead=lead)
        return [1e-12, -2e-12, 3e-12]

    monkeypatch.setattr(bench.importlib.import_module("benches.pump"), "static_offsets", static_offsets)
    edges, offsets = bench.edges_and_offsets(corner())
    assert edges == {"delays": delays} and offsets == [1e-12, -2e-12, 3e-12]
    assert asked["seeds"] == bench.OFFSET_SEEDS and asked["feedback"] == blocks.dtc_feedback(0.7)
    assert asked["lead"] == pytest.approx(180e-12 + blocks.OFFSET_DTC_CODE * 2e-12)


def test_offsets_missing_from_a_copy_are_named(monkeypatch):
    monkeypatch.setattr(bench.blocks, "dtc_edges", lambda c: {"delays": {0: 180e-12, 63: 306e-12}})
    monkeypatch.delattr(bench.importlib.import_module("benches.pump"), "static_offsets")
    _, offsets = bench.edges_and_offsets(corner())
    assert isinstance(offsets, bench.MissingPart)
