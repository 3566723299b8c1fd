import numpy as np
import pytest

from benches import div2_check, spice
from benches.measure import MeasurementError
from benches.spice import SimulationError

VDD = 0.7


def trapezoid(time, period, delay, edge=10e-12, duty=0.5):
    """A clock with linear edges of the given 0-to-100 time."""
    phase = ((time - delay) % period) / period
    high = duty * period
    t = phase * period
    wave = np.where(t < edge, t / edge, np.where(t < high, 1.0, np.where(t < high + edge, 1 - (t - high) / edge, 0.0)))
    return VDD * wave


def test_spacing_error_known_answer():
    period = 400e-12
    reference = np.arange(10) * period
    assert div2_check.spacing_error(reference, reference + period / 4 + 2e-12, period) == pytest.approx(2e-12)
    assert div2_check.spacing_error(reference, reference + period / 4 - 1e-12, period) == pytest.approx(-1e-12)


def test_spacing_error_swapped_order_fails():
    period = 400e-12
    reference = np.arange(10) * period
    later = reference + period / 4
    with pytest.raises(MeasurementError):
        div2_check.spacing_error(later, reference, period)


def test_spacing_error_too_few_edges_fails():
    with pytest.raises(MeasurementError):
        div2_check.spacing_error([0.0], [1e-10], 400e-12)
    with pytest.raises(MeasurementError):
        div2_check.spacing_error([], [], 400e-12)


def test_divides_by_two_only():
    ck = np.arange(40) * 200e-12
    assert div2_check.divides(ck, ck[::2] + 30e-12, 0.0, 7e-9)
    assert not div2_check.divides(ck, ck + 30e-12, 0.0, 7e-9)
    assert not div2_check.divides(ck, ck[::4] + 30e-12, 0.0, 7e-9)


def test_divides_needs_clock_edges():
    with pytest.raises(MeasurementError):
        div2_check.divides([0.0, 1e-10], [0.0], 0.0, 1e-9)


def test_transition_known_answer_and_direction():
    time = np.arange(0.0, 4e-9, 0.5e-12)
    wave = trapezoid(time, 1e-9, 0.1e-9, edge=100e-12)
    assert div2_check.transition(time, wave, 0.2 * VDD, 0.8 * VDD, 0.0) == pytest.approx(60e-12, rel=1e-2)
    slow_fall = np.where(
        ((time - 0.1e-9) % 1e-9) < 0.5e-9, wave, VDD * np.clip(1 - (((time - 0.1e-9) % 1e-9) - 0.5e-9) / 200e-12, 0, 1)
    )
    assert div2_check.transition(time, slow_fall, 0.2 * VDD, 0.8 * VDD, 0.0, rising=False) == pytest.approx(
        120e-12, rel=1e-2
    )


def test_transition_bad_levels_fail():
    time = np.arange(0.0, 2e-9, 1e-12)
    with pytest.raises(MeasurementError):
        div2_check.transition(time, trapezoid(time, 1e-9, 0.0), 0.8 * VDD, 0.2 * VDD, 0.0)
    with pytest.raises(MeasurementError):
        div2_check.transition(time, np.zeros_like(time), 0.2 * VDD, 0.8 * VDD, 0.0)


def write_raw(path, columns):
    names = list(columns)
    count = len(columns["time"])
    lines = [
        "Title: synthetic",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {count}",
        "Variables:",
    ]
    lines += [f"\t{k}\t{n}\tvoltage" for k, n in enumerate(names)]
    lines.append("Values:")
    for row in range(count):
        lines.append(f" {row}\t{columns[names[0]][row]:.15e}")
        lines += [f"\t{columns[n][row]:.15e}" for n in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def synthetic(tmp_path, q_shift=0.0, i_duty=0.5, drop=None):
    """An ideal divider at 4.8 GHz input, with the PHY's Q moved by q_shift."""
    fin = 4.8e9
    period = 2 / fin
    time = np.arange(0.0, 8e-9, 1e-12)
    start = 1.5e-9
    base = 1.2e-9
    columns = {"time": time, "v(ck)": trapezoid(time, 1 / fin, 0.0)}
    columns["v(i)"] = np.where(time < base, 0.0, trapezoid(time, period, base))
    columns["v(q)"] = np.where(time < base, 0.0, trapezoid(time, period, base + period / 4))
    columns["v(ib)"] = np.where(time < base, VDD, VDD - columns["v(i)"])
    columns["v(qb)"] = np.where(time < base, VDD, VDD - columns["v(q)"])
    # the PHY's I is the buffered ib, and its Q the buffered qb
    columns["v(yib)"] = trapezoid(time, period, base + 20e-12, duty=i_duty)
    columns["v(yqb)"] = trapezoid(time, period, base + 20e-12 + period / 4 + q_shift)
    columns["v(yi)"] = trapezoid(time, period, base + 20e-12 + period / 2)
    columns["v(yq)"] = trapezoid(time, period, base + 20e-12 + 3 * period / 4 + q_shift)
    columns["i(vdiv)"] = np.full_like(time, -1e-3)
    columns["i(vbuf)"] = np.full_like(time, -2e-3)
    columns["i(vclock)"] = np.full_like(time, -0.5e-3)
    if drop:
        del columns[drop]
    folder = tmp_path / "run"
    folder.mkdir()
    write_raw(folder / "out.raw", columns)
    corner = spice.Corner("tt", "tt", VDD, 25, 1, 1, 1.5e-16, tmp_path / "h", tmp_path / "n", tmp_path)
    return div2_check.analyse(corner, "run", fin, start)


def test_analyse_known_answer(tmp_path):
    values = synthetic(tmp_path, q_shift=3e-12, i_duty=0.52)
    assert values["divides"] == 1
    assert values["reset_low"] == 1
    assert values["iq_error_rise_ps"] == pytest.approx(3.0, abs=0.05)
    # I falls 2% of 416.7 ps late, so the falling spacing is short by 8.33 ps
    assert values["iq_error_fall_ps"] == pytest.approx(3.0 - 8.333, abs=0.05)
    assert values["iq_error_ps"] == pytest.approx(5.333, abs=0.05)
    assert values["duty_i_pct"] == pytest.approx(52.0, abs=0.05)
    assert values["duty_q_pct"] == pytest.approx(50.0, abs=0.05)
    assert values["duty_max_pct"] == pytest.approx(52.0, abs=0.05)
    assert values["duty_min_pct"] == pytest.approx(50.0, abs=0.05)
    assert values["div2_mw"] == pytest.approx(0.7, rel=1e-6)
    assert values["buffers_mw"] == pytest.approx(1.4, rel=1e-6)


def test_analyse_sign_of_spacing(tmp_path):
    values = synthetic(tmp_path, q_shift=-2e-12)
    assert values["iq_error_rise_ps"] == pytest.approx(-2.0, abs=0.05)
    assert values["iq_error_ps"] == pytest.approx(2.0, abs=0.05)


def test_analyse_missing_vector_fails(tmp_path):
    with pytest.raises(SimulationError):
        synthetic(tmp_path, drop="v(yqb)")


def test_analyse_garbled_raw_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "out.raw").write_text("Title: cut\nNo. Points: 5\nVariables:\n\t0\ttime\ttime\nValues:\n 0\t0.0\n")
    corner = spice.Corner("tt", "tt", VDD, 25, 1, 1, 1.5e-16, tmp_path / "h", tmp_path / "n", tmp_path)
    with pytest.raises(SimulationError):
        div2_check.analyse(corner, "run", 4.8e9, 1e-9)
