# ------------------------------------------------------------------------------
# test_model_bench.py    settling, agreement and the model's start
# ------------------------------------------------------------------------------

from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from benches.measure import MeasureError
from model.blocks import trim_step
from logic.loop import STATES
from model.bench import (BenchError, agreement_pct, drift_course, from_start, last_wake_error, settled_at,
                         slowest_reason, wake_start, worst_range, write_traces)
from model.zloop import Params

T_REF = 1 / 320e6


# ------------------------------------------------------------------------------
# Settling time
# ------------------------------------------------------------------------------

def test_settled_at_takes_the_last_excursion():
    t = np.arange(200) * T_REF
    phase = np.where(np.arange(200) < 120, 15e-12, 2e-12)
    freq = np.where(np.arange(200) < 80, 3.0, 0.2)
    assert settled_at(t, phase, freq, since=t[10]) == pytest.approx(t[120] - t[10])
    assert settled_at(t, -phase, -freq, since=t[10]) == pytest.approx(t[120] - t[10])
    # frequency the later of the two
    freq = np.where(np.arange(200) < 150, 3.0, 0.2)
    assert settled_at(t, phase, freq, since=0.0) == pytest.approx(t[150])


def test_settled_at_counts_a_missing_comparison_as_outside():
    t = np.arange(50) * T_REF
    phase = [None] * 20 + [1e-12] * 30
    freq = [None] * 20 + [0.1] * 30
    assert settled_at(t, phase, freq, since=0.0) == pytest.approx(t[20])


def test_settled_at_fails_on_a_trace_that_never_settles_or_is_garbled():
    t = np.arange(50) * T_REF
    with pytest.raises(MeasureError):
        settled_at(t, [20e-12] * 50, [0.0] * 50, since=0.0)
    with pytest.raises(MeasureError):
        settled_at(t, [0.0] * 49, [0.0] * 50, since=0.0)


# ------------------------------------------------------------------------------
# Agreement and worst values
# ------------------------------------------------------------------------------

def test_agreement_is_the_largest_difference_over_the_step():
    transistor = np.linspace(20e-12, 0, 42)
    model = transistor.copy()
    model[17] += 3e-12
    model[41] += 9e-12                       # beyond cycle 40, not counted
    assert agreement_pct(model, transistor) == pytest.approx(15.0)
    assert agreement_pct(transistor, model) == pytest.approx(15.0)
    with pytest.raises(MeasureError):
        agreement_pct(model[:30], transistor)
    model[5] = np.nan
    with pytest.raises(MeasureError):
        agreement_pct(model, transistor)


def test_worst_range_picks_the_value_nearest_a_limit():
    assert worst_range([5.0, 7.5], 3, 8) == 7.5
    assert worst_range([7.5, 5.0], 3, 8) == 7.5
    assert worst_range([3.2, 7.5], 3, 8) == 3.2
    assert worst_range([9.0, 5.0], 3, 8) == 9.0
    with pytest.raises(MeasureError):
        worst_range([], 3, 8)


# ------------------------------------------------------------------------------
# Model from the loop's start
# ------------------------------------------------------------------------------

def test_model_starts_on_the_transistor_first_error_and_settles_to_its_lock_point():
    params = Params()
    raw = from_start(params, band=12, vi=0.594, residual_ppm=-20.0, first_raw=26e-12, cycles=400)
    assert raw[0] == pytest.approx(26e-12, abs=0.01e-12)
    assert raw[1] < raw[0]
    assert raw[-1] == pytest.approx(params.lock_point(0.594), abs=0.3e-12)


def test_traces_of_unequal_length_are_written_to_the_shorter(tmp_path):
    transistor = np.arange(41) * 1e-12
    model = np.arange(42) * 2e-12
    path = tmp_path / "traces.txt"
    assert write_traces(path, transistor, model) == 41
    written = np.loadtxt(path)
    assert written.shape == (41, 2)
    assert written[40, 0] == pytest.approx(40.0) and written[40, 1] == pytest.approx(80.0)
    assert write_traces(path, model, transistor) == 41


# ------------------------------------------------------------------------------
# Relock cases and the trim step
# ------------------------------------------------------------------------------

class Woken:
    """Standby of 5 reference cycles from index 2, wake at index 7, band 12, trim 20."""

    def __init__(self):
        self.t = np.arange(14) * T_REF
        self.phase_error = np.array([0.0] * 2 + [np.nan] * 7 + [-12e-12, -8e-12, -4e-12, -2e-12, -1e-12])
        self.freq_error_ppm = np.where(np.isfinite(self.phase_error), 1.0, np.nan)
        self.vi = np.array([0.60] * 7 + [0.601] * 7)
        self.band = np.full(14, 12)
        self.trim = np.full(14, 20)
        self.t_wake = self.t[7]


def test_wake_start_takes_the_first_comparison_and_the_held_frequency():
    params = Params()
    standby = 5 * T_REF * 1e6
    phase, ppm, vi, trim = wake_start(Woken(), params, standby)
    assert phase == pytest.approx(-12e-12) and vi == pytest.approx(0.601) and trim == 20
    kvi, _ = params.gains(12)
    assert ppm == pytest.approx(kvi * 1e-3 / params.band_hz[12] * 1e6, rel=1e-9)
    assert 40 < ppm < 60
    drifted = replace(params, drift_times=[1e-9, 30e-9], drift_offsets=[-200e-6, 0.0])
    assert wake_start(Woken(), drifted, standby)[1] == pytest.approx(ppm, rel=1e-9)


def test_drift_course_prints_the_measured_table():
    params = replace(Params(), drift_times=[1.04e-9, 5e-9, 29e-9], drift_offsets=[-151.26e-6, 12.3e-6, 0.0])
    line = drift_course(params)
    assert line.endswith("1.0 -151.3, 5.0 +12.3, 29.0 +0.0")
    with pytest.raises(BenchError):
        drift_course(Params())


def test_wake_start_without_a_wake_or_a_comparison_fails():
    params = Params()
    missing = Woken()
    missing.t_wake = None
    with pytest.raises(MeasureError):
        wake_start(missing, params, 5 * T_REF * 1e6)
    with pytest.raises(MeasureError):
        wake_start(Woken(), params, 50 * T_REF * 1e6)
    silent = Woken()
    silent.phase_error[7:] = np.nan
    with pytest.raises(MeasureError):
        wake_start(silent, params, 5 * T_REF * 1e6)


def test_slowest_reason_names_the_slowest_case_and_what_is_beyond_budget():
    times = {"relock_a": 400e-9, "relock_b": 610e-9, "relock_c": 350e-9}
    starts = {"relock_a": (-20e-12, 5.0, 0.5, 12), "relock_b": (6e-12, -90.0, 0.7, 31),
              "relock_c": (3e-12, 4.0, 0.6, 16)}
    line = slowest_reason(times, starts)
    assert line.startswith("slowest relock case: relock_b, 610.0 ns: its held frequency error of -90.0 ppm")
    assert "code 31 (an end of its range)" in line
    assert "-20.0 to +6.0 ps" in line and "-90.0 to +5.0 ppm" in line and "350.0 to 610.0 ns" in line
    swapped = slowest_reason({**times, "relock_a": 700e-9}, starts)
    assert swapped.startswith("slowest relock case: relock_a, 700.0 ns: its first phase error of -20.0 ps")
    assert "code 12." in swapped
    inside = slowest_reason({**times, "relock_c": 900e-9}, starts)
    assert "inside the restart budgets" in inside
    with pytest.raises(MeasureError):
        slowest_reason(times, {"relock_a": starts["relock_a"]})


def test_trim_step_from_two_codes_in_either_order():
    assert trim_step((16, -600e-12), (0, -680e-12)) == pytest.approx(5e-12)
    assert trim_step((0, -680e-12), (16, -600e-12)) == pytest.approx(5e-12)
    assert trim_step((16, 40e-12), (8, 8e-12)) == pytest.approx(4e-12)


def test_trim_step_that_is_garbled_or_of_the_wrong_sign_fails():
    with pytest.raises(MeasureError):
        trim_step((16, -600e-12), (0, -520e-12))
    with pytest.raises(MeasureError):
        trim_step((16, -600e-12), (16, -600e-12))
    with pytest.raises(MeasureError):
        trim_step((16, float("nan")), (0, -680e-12))
    with pytest.raises(MeasureError):
        trim_step((16, -600e-12), (0, -600e-12))


# ------------------------------------------------------------------------------
# Wake error of the cold start
# ------------------------------------------------------------------------------

def wake_trace(states, errors):
    return SimpleNamespace(state=np.array([STATES.index(name) for name in states]),
                           phase_error=np.array([np.nan if value is None else value for value in errors]))


def test_last_wake_error_takes_the_first_comparison_after_the_last_wake():
    states = ["ACQUIRE", "TRIM", "WAKE", "WAKE", "TRIM", "WAKE", "WAKE", "WAKE", "LOCKED"]
    errors = [1e-12, None, 7e-12, 8e-12, None, None, -3e-12, 2e-12, 1e-12]
    assert last_wake_error(wake_trace(states, errors)) == pytest.approx(-3e-12)
    errors[6] = 5e-12
    assert last_wake_error(wake_trace(states, errors)) == pytest.approx(5e-12)


def test_last_wake_error_fails_without_a_wake_or_a_comparison():
    with pytest.raises(MeasureError):
        last_wake_error(wake_trace(["ACQUIRE", "LOCKED"], [1e-12, 2e-12]))
    with pytest.raises(MeasureError):
        last_wake_error(wake_trace(["TRIM", "WAKE", "WAKE"], [None, None, None]))
