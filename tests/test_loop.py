import numpy as np
import pytest
from scipy.linalg import expm

from benches import loop
from benches.spice import Corner


def corner(rscale=1.0, cscale=1.0, vdd=0.7):
    return Corner("tt", "tt", vdd, 25, rscale, cscale, 1.5e-16, None, None, None)


def lag_after(x0, k_f, icp, c, t):
    return (expm(loop.loop_matrix(k_f, icp, c) * t) @ x0)[0]


def test_fast_start_leaves_only_the_fast_mode():
    c = corner()
    lag = 120e-12
    vctrl, integ = loop.fast_start(lag, 0.45, 24e-6, c)
    start = np.array([lag, vctrl, integ])
    plain = np.array([lag, 0.0, 0.0])
    assert abs(lag_after(start, 0.45, 24e-6, c, 100e-9)) < 0.05 * lag
    assert abs(lag_after(plain, 0.45, 24e-6, c, 100e-9)) > 0.1 * lag


def test_fast_start_sign_follows_the_lag():
    c = corner()
    late = loop.fast_start(100e-12, 0.45, 24e-6, c)
    early = loop.fast_start(-100e-12, 0.45, 24e-6, c)
    assert late[0] > 0
    assert early[0] == pytest.approx(-late[0])
    assert early[1] == pytest.approx(-late[1])


def test_loop_matrix_scales_with_the_passives():
    nominal = loop.loop_matrix(0.4, 27e-6, corner())
    slow = loop.loop_matrix(0.4, 27e-6, corner(rscale=1.2, cscale=1.2))
    assert slow[2, 1] == pytest.approx(nominal[2, 1] / 1.44)
    assert slow[1, 0] == pytest.approx(nominal[1, 0] / 1.2)


@pytest.mark.parametrize("target, expected", [(2.40e9, 4), (2.33e9, 5), (2.38e9, 4), (2.36e9, 5)])
def test_choose_band_picks_the_nearer_band(monkeypatch, target, expected):
    table = {b: 2 * (2.6e9 - 0.05e9 * b) for b in range(32)}
    calls = []

    def fake(c, band, vctrl):
        calls.append(band)
        return table[band], 0.0

    monkeypatch.setattr(loop.vco, "frequency", fake)
    assert loop.choose_band(corner(), target) == expected
    assert len(set(calls)) <= 7


def test_band_and_trim_lines():
    assert "Vband0 band0 0 {vdd}" in loop.band_lines(5)
    assert "Vband1 band1 0 {0}" in loop.band_lines(5)
    assert "Vband2 band2 0 {vdd}" in loop.band_lines(5)
    assert "Vicp2 icp2 0 {vdd}" in loop.icp_lines(4)
    assert "Vicp0 icp0 0 {0}" in loop.icp_lines(4)
