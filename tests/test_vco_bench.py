import numpy as np
import pytest

from benches import vco
from benches.measure import MeasurementError


def square(frequency, stop=10e-9, step=1e-12, vdd=0.7):
    time = np.arange(0.0, stop, step)
    return time, np.where((time * frequency) % 1.0 < 0.5, vdd, 0.0)


def test_overlap_known_answer():
    # band 1 spans 4.0 to 5.0 GHz, band 0 spans 4.6 to 5.6 GHz: 0.4 GHz of a 1 GHz band
    assert vco.band_overlap([4.6e9, 4.0e9], [5.6e9, 5.0e9]) == pytest.approx(40.0)


def test_overlap_uses_the_narrower_band():
    # 0.2 GHz shared by a 1 GHz band and a 0.5 GHz band
    assert vco.band_overlap([4.8e9, 4.5e9], [5.8e9, 5.0e9]) == pytest.approx(40.0)


def test_overlap_gap_is_negative():
    assert vco.band_overlap([5.2e9, 4.0e9], [6.2e9, 5.0e9]) == pytest.approx(-20.0)


def test_overlap_picks_the_worst_pair_in_either_order():
    low = [5.6e9, 4.6e9, 4.0e9]
    high = [6.6e9, 5.6e9, 5.0e9]
    # pairs: 0 and 1 touch (0%), 1 and 2 share 40%
    assert vco.band_overlap(low, high) == pytest.approx(0.0)
    assert vco.band_overlap(low[::-1], high[::-1]) == pytest.approx(0.0)
    low = [5.2e9, 4.6e9, 4.4e9]
    high = [6.2e9, 5.6e9, 5.4e9]
    assert vco.band_overlap(low, high) == pytest.approx(40.0)
    assert vco.band_overlap(low[::-1], high[::-1]) == pytest.approx(40.0)


def test_output_range_is_half_the_vco_in_either_order():
    low = [6.0e9, 3.0e9]
    high = [7.0e9, 3.5e9]
    assert vco.output_range(low, high) == pytest.approx((1.5e9, 3.5e9))
    assert vco.output_range(low[::-1], high[::-1]) == pytest.approx((1.5e9, 3.5e9))


def test_fractional_gain_known_answer():
    gains = vco.fractional_gain([4.0e9, 3.0e9], [4.5e9, 3.3e9], 0.3)
    assert gains[0] == pytest.approx(0.5 / 4.25 / 0.3)
    assert gains[1] == pytest.approx(0.3 / 3.15 / 0.3)
    assert gains[0] == pytest.approx(0.392, abs=1e-3)


@pytest.mark.parametrize(
    "low, high",
    [
        ([4.0e9], [4.5e9]),
        ([4.0e9, 3.0e9], [4.5e9]),
        ([4.0e9, 3.0e9], [4.5e9, np.nan]),
        ([4.0e9, -3.0e9], [4.5e9, 3.3e9]),
        ([4.0e9, 3.3e9], [4.5e9, 3.0e9]),
        ([], []),
    ],
)
def test_garbled_bands_raise(low, high):
    with pytest.raises(MeasurementError):
        vco.band_overlap(low, high)
    with pytest.raises(MeasurementError):
        vco.output_range(low, high)
    with pytest.raises(MeasurementError):
        vco.fractional_gain(low, high, 0.3)


def test_fractional_gain_needs_a_window():
    with pytest.raises(MeasurementError):
        vco.fractional_gain([4.0e9, 3.0e9], [4.5e9, 3.3e9], 0.0)


def test_oscillation_known_answer():
    time, ck = square(4e9)
    current = np.full_like(time, 12e-3)
    frequency, supply = vco.oscillation(time, ck, current, 0.7, start=2e-9)
    assert frequency == pytest.approx(4e9, rel=1e-3)
    assert supply == pytest.approx(12e-3, rel=1e-6)
    frequency, _ = vco.oscillation(*square(2e9)[:2], current, 0.7, start=2e-9)
    assert frequency == pytest.approx(2e9, rel=1e-3)


def test_oscillation_averages_current_over_whole_cycles():
    time, ck = square(4e9)
    current = np.where(ck > 0.35, 20e-3, 4e-3)
    _, supply = vco.oscillation(time, ck, current, 0.7, start=2e-9)
    assert supply == pytest.approx(12e-3, rel=2e-3)


def test_oscillation_without_enough_cycles_raises():
    time, ck = square(4e9, stop=2e-9)
    with pytest.raises(MeasurementError):
        vco.oscillation(time, ck, np.ones_like(time), 0.7)
    with pytest.raises(MeasurementError):
        vco.oscillation(time, np.zeros_like(time), np.ones_like(time), 0.7)


def test_oscillation_garbled_input_raises():
    time, ck = square(4e9)
    with pytest.raises(MeasurementError):
        vco.oscillation(time, ck[:-5], np.ones_like(time), 0.7)
    with pytest.raises(MeasurementError):
        vco.oscillation(time, ck, np.ones_like(time), 0.0)


def test_deck_sets_band_bits_msb_last():
    class Corner:
        vdd = 0.7

    text = vco.deck(Corner, 0b10011, 0.35)
    assert "Vband0 band0 0 0.7" in text
    assert "Vband1 band1 0 0.7" in text
    assert "Vband2 band2 0 0.0" in text
    assert "Vband4 band4 0 0.7" in text
    with pytest.raises(ValueError):
        vco.deck(Corner, 32, 0.35)
