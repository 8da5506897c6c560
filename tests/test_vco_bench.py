# ------------------------------------------------------------------------------
# test_vco_bench.py    band table and divider-count measurements
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches.measure import MeasureError
from benches.vco import (division_counts, gain, method_tally, nearest_band, op_method, overlap_min, peak_to_peak,
                         range_percent, solve_vi, vi_for, window_frequency)


def chirp(first, second, switch, stop, step=1e-12):
    """A sine at first, then at second from switch on, with continuous phase."""
    t = np.arange(0, stop, step)
    phase = np.where(t < switch, first * t, first * switch + second * (t - switch))
    return t, np.sin(2 * np.pi * phase)


# ------------------------------------------------------------------------------
# Frequency in the last window
# ------------------------------------------------------------------------------

def test_window_frequency_reads_only_the_last_window():
    t, v = chirp(9.0e9, 10.0e9, 1.5e-9, 3.0e-9)
    assert window_frequency(t, v, 1.0e-9) == pytest.approx(10.0e9, rel=1e-4)
    t, v = chirp(10.0e9, 9.0e9, 1.5e-9, 3.0e-9)
    assert window_frequency(t, v, 1.0e-9) == pytest.approx(9.0e9, rel=1e-4)


def test_window_frequency_fails_without_oscillation():
    t = np.linspace(0, 3e-9, 3001)
    with pytest.raises(MeasureError):
        window_frequency(t, np.full_like(t, 0.3), 1.0e-9)


# ------------------------------------------------------------------------------
# Band table
# ------------------------------------------------------------------------------

def test_vi_for_interpolates_between_band_ends():
    assert vi_for(9.60e9, 9.50e9, 9.70e9) == pytest.approx(0.60)
    assert vi_for(9.55e9, 9.50e9, 9.70e9) == pytest.approx(0.50)
    assert vi_for(9.75e9, 9.50e9, 9.70e9) is None
    with pytest.raises(MeasureError, match="not rising"):
        vi_for(9.60e9, 9.70e9, 9.50e9)


def test_nearest_band_prefers_mid_range_in_either_order():
    early = {3: (9.58e9, 9.78e9), 4: (9.52e9, 9.72e9)}
    late = {4: (9.52e9, 9.72e9), 3: (9.58e9, 9.78e9)}
    for table in (early, late):
        code, vi = nearest_band(table, 9.60e9)
        assert code == 4
        assert vi == pytest.approx(0.56)
    with pytest.raises(MeasureError, match="no band reaches"):
        nearest_band(early, 9.90e9)


def test_overlap_min_takes_the_worst_pair_in_either_order():
    worst_last = {0: (10.0e9, 10.2e9), 1: (9.9e9, 10.1e9), 2: (9.84e9, 9.94e9)}
    worst_first = {0: (10.0e9, 10.1e9), 1: (9.92e9, 10.02e9), 2: (9.78e9, 9.98e9)}
    assert overlap_min(worst_last) == pytest.approx(40.0)
    assert overlap_min(worst_first) == pytest.approx(20.0)


def test_overlap_min_is_zero_for_a_gap_and_fails_on_a_flat_band():
    assert overlap_min({0: (10.0e9, 10.2e9), 1: (9.7e9, 9.9e9)}) == 0.0
    with pytest.raises(MeasureError, match="no integral span"):
        overlap_min({0: (10.0e9, 10.0e9), 1: (9.9e9, 10.1e9)})
    with pytest.raises(MeasureError):
        overlap_min({0: (10.0e9, 10.2e9)})


# ------------------------------------------------------------------------------
# vi and Kvi at a target
# ------------------------------------------------------------------------------

def test_solve_vi_on_a_known_quadratic():
    def tuning(vi):
        return 9.60e9 + 500e6 * (vi - 0.6) - 300e6 * (vi - 0.6) ** 2

    points = [(vi, tuning(vi)) for vi in (0.57, 0.60, 0.63)]
    vi, slope = solve_vi(points, tuning(0.615))
    assert vi == pytest.approx(0.615, abs=1e-6)
    assert slope == pytest.approx(500e6 - 600e6 * 0.015, rel=1e-6)


def test_solve_vi_fails_on_falling_or_missing_points():
    with pytest.raises(MeasureError):
        solve_vi([(0.57, 9.62e9), (0.60, 9.61e9), (0.63, 9.60e9)], 9.61e9)
    with pytest.raises(MeasureError):
        solve_vi([(0.57, 9.60e9), (0.60, 9.61e9)], 9.605e9)
    with pytest.raises(MeasureError, match="not reached"):
        solve_vi([(0.57, 9.60e9), (0.60, 9.61e9), (0.63, 9.62e9)], 9.90e9)


# ------------------------------------------------------------------------------
# Divider counts
# ------------------------------------------------------------------------------

def divided(ratio, cycles=100, frequency=10e9, steps=100):
    t = np.arange(cycles * steps) / (frequency * steps)
    clock = np.sin(2 * np.pi * frequency * t)
    count = np.floor(frequency * t + 0.75).astype(int)
    out = np.where(count % ratio < ratio // 2, 0.3, -0.3)
    return t, clock, out


def test_division_counts_by_31_and_by_30():
    assert set(division_counts(*divided(31))) == {31}
    assert set(division_counts(*divided(30))) == {30}


def test_division_counts_fail_on_a_stuck_output():
    t, clock, _ = divided(31)
    with pytest.raises(MeasureError, match="fewer than two"):
        division_counts(t, clock, np.full_like(t, 0.3))


def test_division_counts_show_a_single_short_period():
    t, clock, out = divided(31, cycles=200)
    count = np.floor(10e9 * t + 0.75).astype(int)
    shifted = np.where(count >= 93, count + 1, count)
    out = np.where(shifted % 31 < 15, 0.3, -0.3)
    counts = division_counts(t, clock, out)
    assert sorted(set(counts)) == [30, 31] and counts.count(30) == 1


# ------------------------------------------------------------------------------
# Range share, gains and swing
# ------------------------------------------------------------------------------

def test_range_percent_ends_and_middle():
    assert range_percent(0.40) == pytest.approx(0.0)
    assert range_percent(0.80) == pytest.approx(100.0)
    assert range_percent(0.50) == pytest.approx(25.0)


def test_gain_keeps_its_sign_and_scale():
    assert gain(9.90e9, 9.93e9, 0.10) == pytest.approx(300e6)
    assert gain(9.93e9, 9.90e9, 0.10) == pytest.approx(-300e6)
    with pytest.raises(MeasureError):
        gain(9.90e9, 9.93e9, 0.0)


def test_peak_to_peak_reads_only_the_late_window():
    t = np.linspace(0, 2e-9, 2001)
    v = np.where(t < 1e-9, 0.8, 0.3) * np.sin(2 * np.pi * 10e9 * t)
    assert peak_to_peak(t, v, 0.5e-9) == pytest.approx(0.6, rel=1e-3)
    v = np.where(t < 1e-9, 0.3, 0.8) * np.sin(2 * np.pi * 10e9 * t)
    assert peak_to_peak(t, v, 0.5e-9) == pytest.approx(1.6, rel=1e-3)


def test_peak_to_peak_fails_on_a_bad_trace():
    t = np.linspace(0, 2e-9, 11)
    with pytest.raises(MeasureError):
        peak_to_peak(t, np.full(10, 0.1), 1e-9)
    with pytest.raises(MeasureError):
        peak_to_peak(t, np.full(11, np.nan), 1e-9)
    with pytest.raises(MeasureError, match="fewer than two"):
        peak_to_peak(t, np.zeros(11), 1e-13)


# ------------------------------------------------------------------------------
# Operating point method
# ------------------------------------------------------------------------------

HEAD = "Circuit: * vco bench divider_op\nDoing analysis at TEMP = 27.000000\n"


def test_op_method_names_the_step_that_converged():
    assert op_method(HEAD + "No. of Data Rows : 1\n") == "newton"
    log = HEAD + ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                  "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
    assert op_method(log) == "true gmin stepping"
    log = HEAD + ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
                  "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert op_method(log) == "source stepping"


def test_op_method_fails_on_a_failed_or_garbled_log():
    with pytest.raises(MeasureError, match="not found"):
        op_method(HEAD + "Warning: source stepping failed\n"
                  "Error: The operating point could not be simulated successfully.\n")
    with pytest.raises(MeasureError):
        op_method(HEAD + "Note: Starting dynamic gmin stepping\n")
    with pytest.raises(MeasureError):
        op_method("")


def test_method_tally_counts_each_method_most_first():
    methods = {"band_00_40": "dynamic gmin stepping", "band_00_80": "newton", "chain_31_40": "dynamic gmin stepping"}
    assert method_tally(methods) == "2 by dynamic gmin stepping, 1 by newton"
    methods = {"a": "newton", "b": "source stepping", "c": "newton", "d": "newton"}
    assert method_tally(methods) == "3 by newton, 1 by source stepping"


def test_method_tally_fails_with_nothing_recorded():
    with pytest.raises(MeasureError):
        method_tally({})
