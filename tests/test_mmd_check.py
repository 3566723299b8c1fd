import numpy as np
import pytest

from benches import measure
from benches.mmd_check import div_cycles, modulus_sequence, per_modulus, sequence_errors, transition_order

PERIOD = 400e-12
RISE = 40e-12
FALL = 55e-12


def waves(moduli, high):
    """Clock edges and div edges for a known list of moduli and high clocks."""
    clock = PERIOD * np.arange(sum(moduli) + 4)
    rises, falls = [], []
    edge = 1
    for m, h in zip(moduli, high):
        rises.append(clock[edge] + RISE)
        falls.append(clock[edge + h] + FALL)
        edge += m
    rises.append(clock[edge] + RISE)
    return clock, np.array(rises), np.array(falls)


def test_known_periods_high_times_and_delays():
    clock, rises, falls = waves([6, 10, 7], [4, 8, 4])
    cycles = div_cycles(clock, rises, falls)
    assert [c["clocks"] for c in cycles] == [6, 10, 7]
    assert [c["high_clocks"] for c in cycles] == [4, 8, 4]
    assert cycles[0]["duty"] == pytest.approx((4 * PERIOD + FALL - RISE) / (6 * PERIOD))
    assert all(c["delay"] == pytest.approx(RISE) for c in cycles)
    assert all(c["fall_delay"] == pytest.approx(FALL) for c in cycles)


def test_swapped_edges_do_not_pass():
    clock, rises, falls = waves([8, 8], [6, 6])
    cycles = div_cycles(clock, rises, falls)
    assert [c["duty"] for c in cycles] == pytest.approx([0.75 + (FALL - RISE) / (8 * PERIOD)] * 2)
    swapped = div_cycles(clock, falls, rises)
    assert swapped[0]["high_clocks"] == 2 and swapped[0]["duty"] < 0.3


def test_sequence_errors_point_at_the_wrong_period():
    clock, rises, falls = waves([6, 9, 8], [4, 6, 6])
    cycles = div_cycles(clock, rises, falls)
    assert sequence_errors([6, 9, 8], cycles) == []
    assert sequence_errors([6, 8, 9], cycles) == [1, 2]
    assert sequence_errors([9, 6, 8], cycles) == [0, 1]
    with pytest.raises(measure.MeasurementError):
        sequence_errors([6, 9, 8, 7], cycles)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_per_modulus_picks_extremes_in_either_order(order):
    cycles = [
        {"clocks": 8, "high_clocks": 6, "duty": 0.74, "delay": 38e-12, "fall_delay": 40e-12},
        {"clocks": 8, "high_clocks": 6, "duty": 0.77, "delay": 35e-12, "fall_delay": 42e-12},
    ]
    chosen = [cycles[i] for i in order]
    row = per_modulus([8, 8], chosen)[8]
    assert row["duty_min"] == 0.74 and row["duty_max"] == 0.77
    assert row["delay_min"] == 35e-12 and row["delay_max"] == 38e-12
    assert row["clocks"] == [8] and row["periods"] == 2


def test_transition_order_covers_every_pair_once():
    walk = transition_order((6, 7, 8, 9, 10), 7)
    pairs = list(zip(walk, walk[1:]))
    assert len(pairs) == 25 and len(set(pairs)) == 25
    assert modulus_sequence(7)[:26] == walk
    assert modulus_sequence(7) == modulus_sequence(7)


@pytest.mark.parametrize(
    "edges",
    [
        ([], [1e-9], []),
        (PERIOD * np.arange(10), [2e-12], []),
        (PERIOD * np.arange(10), [0.5e-9, 1.7e-9], []),
        (PERIOD * np.arange(10), [0.5e-9, 1.7e-9], [0.6e-9, 0.7e-9]),
        (PERIOD * np.arange(10), [1.7e-9, 0.5e-9], [0.6e-9]),
        (PERIOD * np.arange(10), [0.5e-9], [0.6e-9]),
    ],
)
def test_missing_or_garbled_edges_fail(edges):
    with pytest.raises(measure.MeasurementError):
        div_cycles(*edges)
