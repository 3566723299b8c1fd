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


def falling_square(frequency, stop, step=0.5e-12, vdd=0.7):
    """A square wave that is at its falling crossing at time zero."""
    time = np.arange(0.0, stop, step)
    return time, np.where((time * frequency) % 1.0 < 0.5, 0.0, vdd)


def test_gray_order_visits_every_band_one_bit_at_a_time():
    order = vco.gray_order()
    assert sorted(order) == list(range(vco.BANDS))
    assert order[0] == 0
    for a, b in zip(order[:-1], order[1:]):
        assert bin(a ^ b).count("1") == 1


def test_division_error_known_answers():
    time, ck = square(4e9, stop=4e-9)
    _, divided = square(2e9, stop=4e-9)
    _, undivided = square(4e9, stop=4e-9)
    _, by_three = square(4e9 / 3, stop=4e-9)
    start, stop = 0.1e-9, 3.1e-9
    assert vco.division_error(time, ck, divided, 0.7, start, stop) == 0
    # twelve ck periods: I at the ck rate gives 12 - 24, I at a third of it 12 - 8
    assert vco.division_error(time, ck, undivided, 0.7, start, stop) == 12
    assert vco.division_error(time, ck, by_three, 0.7, start, stop) == 4


def test_division_error_counts_a_stuck_output():
    time, ck = square(4e9, stop=4e-9)
    assert vco.division_error(time, ck, np.zeros_like(time), 0.7, 0.1e-9, 3.1e-9) == 12
    assert vco.division_error(time, ck, np.full_like(time, 0.7), 0.7, 0.1e-9, 3.1e-9) == 12


def test_division_error_garbled_input_raises():
    time, ck = square(4e9, stop=4e-9)
    _, divided = square(2e9, stop=4e-9)
    with pytest.raises(MeasurementError):
        vco.division_error(time, ck, divided[:-3], 0.7, 0.1e-9, 3.1e-9)
    with pytest.raises(MeasurementError):
        vco.division_error(time, ck, np.where(time > 1e-9, np.nan, divided), 0.7, 0.1e-9, 3.1e-9)
    with pytest.raises(MeasurementError):
        vco.division_error(time, ck, divided, 0.7, 3.1e-9, 0.1e-9)
    with pytest.raises(MeasurementError):
        vco.division_error(time, ck, divided, 0.7, 0.1e-9, 5e-9)
    with pytest.raises(MeasurementError):
        vco.division_error(time, np.zeros_like(time), divided, 0.7, 0.1e-9, 3.1e-9)


def test_worst_division_in_either_order():
    assert vco.worst_division([0, 2, 1]) == 2
    assert vco.worst_division([1, 2, 0][::-1]) == 2
    assert vco.worst_division([0, 0]) == 0
    for bad in ([], [0, -1], [0, 1.5]):
        with pytest.raises(MeasurementError):
            vco.worst_division(bad)


def test_measured_span_known_answer():
    time, ck = falling_square(4e9, stop=1.6e-9)
    # falls through 0.35 V every 250 ps; the run counts three after 60 ps ending at 750 ps
    first, last, frequency = vco.measured_span(time, ck, 0.7, "fall", 3, 60e-12, 0.75e-9, 1)
    assert first == pytest.approx(0.25e-9, abs=1e-12)
    assert last == pytest.approx(0.75e-9, abs=1e-12)
    assert frequency == pytest.approx(4e9, rel=1e-3)
    time, ck = falling_square(2e9, stop=3.1e-9)
    _, _, frequency = vco.measured_span(time, ck, 0.7, "fall", 3, 60e-12, 1.5e-9, 1)
    assert frequency == pytest.approx(2e9, rel=1e-3)


def test_measured_span_keeps_an_even_number_of_periods():
    time, ck = falling_square(4e9, stop=3.1e-9)
    # twelve falls: after two periods ten remain; after three, nine, so one more goes
    first, last, frequency = vco.measured_span(time, ck, 0.7, "fall", 12, 0.0, 3.0e-9, 2)
    assert first == pytest.approx(0.5e-9, abs=1e-12)
    assert frequency == pytest.approx(4e9, rel=1e-3)
    first, _, _ = vco.measured_span(time, ck, 0.7, "fall", 12, 0.0, 3.0e-9, 3)
    assert first == pytest.approx(1.0e-9, abs=1e-12)


def test_measured_span_reads_the_direction_asked():
    time, ck = falling_square(4e9, stop=1.6e-9)
    # rises at 125, 375 and 625 ps
    first, last, frequency = vco.measured_span(time, ck, 0.7, "rise", 3, 60e-12, 0.625e-9, 1)
    assert first == pytest.approx(0.125e-9, abs=1e-12) and last == pytest.approx(0.625e-9, abs=1e-12)
    assert frequency == pytest.approx(4e9, rel=1e-3)
    with pytest.raises(MeasurementError):
        vco.measured_span(time, ck, 0.7, "rise", 3, 60e-12, 0.75e-9, 1)
    assert vco.opposite("rise") == "fall" and vco.opposite("fall") == "rise"


def test_measured_span_fails_on_a_miscount():
    time, ck = falling_square(4e9, stop=1.6e-9)
    # the run claims three falls ending at 750 ps, but a fall at 0 s would be a fourth
    with pytest.raises(MeasurementError):
        vco.measured_span(time, ck, 0.7, "fall", 4, 60e-12, 0.75e-9, 1)
    with pytest.raises(MeasurementError):
        vco.measured_span(time, ck, 0.7, "fall", 3, 60e-12, 0.70e-9, 1)
    with pytest.raises(MeasurementError):
        vco.measured_span(time, np.zeros_like(time), 0.7, "fall", 3, 60e-12, 0.75e-9, 1)
    with pytest.raises(MeasurementError):
        vco.measured_span(time[:-2], ck, 0.7, "fall", 3, 60e-12, 0.75e-9, 1)
    with pytest.raises(MeasurementError):
        vco.measured_span(time, ck, 0.7, "fall", 3, 60e-12, 0.75e-9, 2)
    with pytest.raises(MeasurementError):
        vco.measured_span(time, ck, 0.7, "fall", 3, 60e-12, 0.75e-9, 0)


LISTING = """Here are the vectors currently active:

Title: vco_nodes
Name: tran1 (Transient Analysis)

    band0               : voltage, real, 3 long
    ck                  : voltage, real, 3 long
    en                  : voltage, real, 3 long
    i                   : voltage, real, 3 long
    n.xdivider.nnrst#di : voltage, real, 3 long
    time                : time, real, 3 long [default scale]
    vctrl               : voltage, real, 3 long
    vdd                 : voltage, real, 3 long
    vvco#branch         : current, real, 3 long
    xdivider.m          : voltage, real, 3 long
    xvco.bandb0         : voltage, real, 3 long
    xvco.p0             : voltage, real, 3 long
    xvco.xbank_p0.plate0: voltage, real, 3 long
"""


def test_state_nodes_keeps_only_free_nodes():
    assert vco.state_nodes(LISTING) == ["ck", "i", "xdivider.m", "xvco.p0", "xvco.xbank_p0.plate0"]


@pytest.mark.parametrize("text", ["", "    ck                  : voltage, real, 3 long\n", "Total iterations = 626\nxvco.p0 = 0.1\n"])
def test_state_nodes_garbled_listing_raises(text):
    with pytest.raises(MeasurementError):
        vco.state_nodes(text)


def state_of_node(prefix="xvco.xbank_p0"):
    state = {"xvco.p0": 0.3, "ck": 0.28}
    state.update({f"{prefix}.plate{b}": 0.7 + 0.01 * b for b in range(5)})
    return state


def test_carry_state_drops_a_plate_that_turns_on():
    start = vco.carry_state(state_of_node(), 0b00000, 0b00100)
    assert "xvco.xbank_p0.plate2" not in start
    assert start["xvco.xbank_p0.plate1"] == pytest.approx(0.71)
    assert start["xvco.p0"] == 0.3 and start["ck"] == 0.28


def test_carry_state_borrows_a_plate_still_off_for_one_turning_off():
    state = state_of_node()
    state["xvco.xbank_p0.plate2"] = 0.0
    start = vco.carry_state(state, 0b00110, 0b00010)
    # bit 2 turns off and takes bit 0's plate, the lowest bit still off
    assert start["xvco.xbank_p0.plate2"] == pytest.approx(0.70)
    start = vco.carry_state(state, 0b11110, 0b11010)
    assert start["xvco.xbank_p0.plate2"] == pytest.approx(0.70)


def test_carry_state_leaves_a_plate_alone_when_no_other_is_off():
    start = vco.carry_state(state_of_node(), 0b11111, 0b11110)
    assert "xvco.xbank_p0.plate0" not in start


def test_carry_state_needs_one_changed_bit():
    for band_from, band_to in ((3, 3), (0, 3), (1, 2)):
        with pytest.raises(ValueError):
            vco.carry_state(state_of_node(), band_from, band_to)


class Corner:
    vdd = 0.7


def test_chain_deck_starts_from_the_state_and_skips_its_first_crossing():
    text = vco.chain_deck(Corner, 3, 0.35, ["ck", "xvco.p0"], {"ck": 0.35, "xvco.p0": 0.1}, 200e-12, "", "rise", 3)
    assert ".ic v(ck)=3.500000e-01" in text
    assert ".ic v(xvco.p0)=1.000000e-01" in text
    assert "v(xvco.n0)" not in text
    assert ".meas tran finished when v(ck)=0.35 rise=3 td=5e-11" in text
    assert ".meas tran state1 find v(xvco.p0) when v(ck)=0.35 rise=3 td=5e-11" in text
    assert "quit" in text


def test_chain_deck_kicks_a_first_run():
    text = vco.chain_deck(Corner, 0, 0.35, ["ck"], None, 200e-12, "", "fall", 16)
    assert ".ic v(xvco.p0)=0 v(xvco.n0)=0.7" in text
    assert "fall=16 td=0" in text


def test_loop_loads_match_the_loop_deck():
    text = vco.loop_loads(Corner)
    assert "Xmmd i m0 m1 m2 m3 mmd_rst_n div vdd 0 mmd" in text
    for phase in ("q", "ib", "qb"):
        assert f"Xdummy_{phase} {phase} vdd 0 clock_dummy" in text
    assert f"Xmonitor i q ib qb {' '.join(['0'] * 11)} monitor_bias monitor_smp monitor_hit vdd 0 monitor_fe" in text
    assert "Cmonitor_smp monitor_smp 0 {1f*cscale}" in text and "Cmonitor_hit monitor_hit 0 {1f*cscale}" in text
    assert "monitor_stub" not in text
    assert "Xbuffer_i i phy_ib vdd 0 buffer" in text
    assert text.count("{50f*cscale}") == 4
    # modulus 8
    assert "Vmodulus3 m3 0 0.7" in text and "Vmodulus0 m0 0 0.0" in text
