# ------------------------------------------------------------------------------
# test_divhs_bench.py    miscount and frequency search of the divhs bench
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches.divhs import miscounts, search
from benches.measure import MeasureError

F = 10e9


def edge_train(counts, frequency=F, start=1e-9, jitter=None):
    """Rising output edges after the given numbers of input cycles."""
    steps = np.concatenate([[0], np.cumsum(counts)]) / frequency
    times = start + steps
    if jitter is not None:
        times = times + jitter
    return times


# ------------------------------------------------------------------------------
# Miscounts
# ------------------------------------------------------------------------------

def test_a_clean_two_two_three_train_has_no_miscount_in_any_phase():
    for shift in range(3):
        counts = [(2, 2, 3)[(k + shift) % 3] for k in range(18)]
        assert miscounts(edge_train(counts), F) == 0


def test_a_missed_swallow_is_counted():
    counts = [2, 2, 3] * 6
    counts[8] = 2
    assert miscounts(edge_train(counts), F) == 1
    assert miscounts(edge_train([2] * 18), F) == 6


def test_a_period_of_four_or_a_late_edge_is_a_miscount():
    counts = [2, 2, 3] * 6
    counts[4] = 4
    assert miscounts(edge_train(counts), F) >= 1
    late = np.zeros(19)
    late[5:] = 0.4 / F
    assert miscounts(edge_train([2, 2, 3] * 6, jitter=late), F) == 1


def test_the_alignment_that_fits_best_is_taken_in_both_orders():
    first = [2, 2, 3] * 4 + [2, 3, 2] * 2
    second = [2, 3, 2] * 4 + [2, 2, 3] * 2
    assert miscounts(edge_train(first), F) == 4
    assert miscounts(edge_train(second), F) == 4


def test_the_frequency_scales_the_count():
    # The same edges read at twice the frequency are periods of 4, 4 and 6.
    assert miscounts(edge_train([2, 2, 3] * 6), 2 * F) == 18


def test_too_few_or_garbled_edges_fail():
    with pytest.raises(MeasureError):
        miscounts(edge_train([2, 2, 3] * 3), F)
    times = edge_train([2, 2, 3] * 6)
    times[3] = np.nan
    with pytest.raises(MeasureError):
        miscounts(times, F)
    with pytest.raises(MeasureError):
        miscounts(times[::-1], F)
    with pytest.raises(MeasureError):
        miscounts(edge_train([2, 2, 3] * 6), 0.0)


# ------------------------------------------------------------------------------
# Frequency search
# ------------------------------------------------------------------------------

def test_search_steps_up_then_halves_the_step():
    fmax, tried = search(lambda f: f <= 13.3e9)
    assert fmax == 13.25e9
    assert sorted(tried) == [11.5e9, 12.5e9, 13.0e9, 13.25e9, 13.5e9]


def test_search_steps_down_from_a_failing_start():
    fmax, tried = search(lambda f: f <= 9.9e9)
    assert fmax == 9.75e9
    assert tried[11.5e9] is False and tried[9.5e9] is True


def test_search_stops_at_its_ends():
    fmax, tried = search(lambda f: True)
    assert fmax == 16.5e9
    assert len(tried) == 6
    fmax, tried = search(lambda f: False)
    assert fmax is None
    assert len(tried) == 5
