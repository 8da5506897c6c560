# ------------------------------------------------------------------------------
# test_flag.py    phase flag bench measurement and schedule
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches.flag import (STEP, STEPS, T_CLOCK, T_FIRST, T_REF, charge, clock_cycles, decisions, figures,
                          least_flagged, logic_level, paired_errors, read_sweep, schedule, source_index,
                          split, flag_test_answer, wrong_decisions)
from benches.measure import MeasureError

LATENCY = 0.5e-9
ENABLED = T_FIRST + T_REF / 2
CLOCK = T_FIRST + 0.31e-9


# ------------------------------------------------------------------------------
# A flag that obeys its thresholds
# ------------------------------------------------------------------------------

def synthetic_run(lead, lag, high=1.2):
    """Edges and wide of a sweep whose flag sets at lead ps with fb leading and lag
    ps with it lagging, and reports each clk80 cycle in the next."""
    asked, scored = schedule(ENABLED, LATENCY, CLOCK)
    reference = T_FIRST + T_REF * np.arange(asked.size) + LATENCY
    feedback = reference + asked
    clock = CLOCK + T_CLOCK * np.arange(int((reference[-1] - CLOCK) / T_CLOCK) + 2)
    t = np.arange(0.0, clock[-1] + T_CLOCK, 0.05e-9)
    wide = np.zeros_like(t)
    for edge, error in zip(reference, asked):
        limit = lead if error < 0 else lag
        if edge > ENABLED and abs(error) >= limit - 1e-15:
            cycle = np.searchsorted(clock, edge, side="right") - 1
            wide[(t >= clock[cycle + 1]) & (t < clock[cycle + 2])] = high
    found = {"t": t, "wide": wide, "enabled": ENABLED, "ref_pfd": reference, "fb": feedback, "clk80": clock}
    return found, asked, scored


def test_sweep_reads_the_thresholds_of_each_sign():
    found, asked, scored = synthetic_run(25e-12, 35e-12)
    result, miss, guard = read_sweep(found, asked, scored, 1.2)
    lead, lag = split(result)
    assert least_flagged(*zip(*lead)) == pytest.approx(25e-12)
    assert least_flagged(*zip(*lag)) == pytest.approx(35e-12)
    assert len(result) == 2 * STEPS
    assert miss == pytest.approx(0.0, abs=1e-15)
    assert guard == pytest.approx(LATENCY - 0.31e-9, abs=1e-13)

    swapped, asked, scored = synthetic_run(35e-12, 25e-12)
    lead, lag = split(read_sweep(swapped, asked, scored, 1.2)[0])
    assert least_flagged(*zip(*lead)) == pytest.approx(35e-12)
    assert least_flagged(*zip(*lag)) == pytest.approx(25e-12)


def test_sweep_counts_wrong_decisions():
    good, asked, scored = synthetic_run(30e-12, 30e-12)
    result = read_sweep(good, asked, scored, 1.2)[0]
    assert wrong_decisions(*zip(*result)) == 0

    # flags from 10 ps lagging, none at all leading: two 10 ps and below, seven from 50 ps
    bad, asked, scored = synthetic_run(1.0, 10e-12)
    result = read_sweep(bad, asked, scored, 1.2)[0]
    assert wrong_decisions(*zip(*result)) == 1 + 7
    with pytest.raises(MeasureError):
        least_flagged(*zip(*split(result)[0]))


def test_sweep_refuses_garbled_runs():
    found, asked, scored = synthetic_run(30e-12, 30e-12)
    moved = dict(found, fb=found["fb"] + np.where(np.arange(found["fb"].size) == 40, 6e-12, 0.0))
    with pytest.raises(MeasureError):
        read_sweep(moved, asked, scored, 1.2)
    half = dict(found, wide=np.where(found["wide"] > 0, 0.6, 0.0))
    with pytest.raises(MeasureError):
        read_sweep(half, asked, scored, 1.2)
    short = dict(found, clk80=found["clk80"][:10])
    with pytest.raises(MeasureError):
        read_sweep(short, asked, scored, 1.2)


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

def test_schedule_gives_each_step_one_whole_clk80_cycle():
    asked, scored = schedule(ENABLED, LATENCY, CLOCK)
    compared = T_FIRST + T_REF * np.arange(asked.size) + LATENCY
    cycle = np.floor((compared - CLOCK) / T_CLOCK).astype(int)
    steps = sorted(set(np.round(asked[scored] / STEP).astype(int)))
    assert steps == list(range(-(STEPS - 1), STEPS))
    for step in (-16, -1, 1, 10, 16):
        edges = np.flatnonzero(np.isclose(asked, step * STEP, rtol=0, atol=1e-15) & scored)
        assert edges.size == 4 and np.unique(cycle[edges]).size == 1
    assert np.count_nonzero(scored & np.isclose(asked, 0.0, rtol=0, atol=1e-15)) == 8
    # the first scored edge opens a clk80 cycle and follows the enable
    first = np.flatnonzero(scored)[0]
    assert compared[first] > ENABLED and cycle[first - 1] != cycle[first]
    # one unscored cycle at no error between the two signs
    lead_end = np.flatnonzero(np.isclose(asked, -16 * STEP, rtol=0, atol=1e-15))[-1]
    assert not np.any(scored[lead_end + 1:lead_end + 5]) and np.all(asked[lead_end + 1:lead_end + 5] == 0)


def test_source_index_and_its_garbled_input():
    times = T_FIRST + T_REF * np.array([2, 3, 5]) + 0.4e-9
    index, latency = source_index(times)
    assert list(index) == [2, 3, 5] and latency == pytest.approx(0.4e-9)
    with pytest.raises(MeasureError):
        source_index(times + np.array([0.0, 0.0, 20e-12]))
    with pytest.raises(MeasureError):
        source_index([np.nan])


# ------------------------------------------------------------------------------
# Pieces
# ------------------------------------------------------------------------------

def test_paired_errors_keep_their_sign():
    reference = np.array([1.0, 4.125, 7.25]) * 1e-9
    errors, times = paired_errors(reference, reference + np.array([-30e-12, 0.0, 45e-12]), 0.0)
    assert errors == pytest.approx([-30e-12, 0.0, 45e-12])
    assert times == pytest.approx(reference + np.array([0.0, 0.0, 45e-12]))
    errors, _ = paired_errors(reference + np.array([-30e-12, 0.0, 45e-12]), reference, 0.0)
    assert errors == pytest.approx([30e-12, 0.0, -45e-12])
    with pytest.raises(MeasureError):
        paired_errors(reference, reference + 1e-9, 0.0)
    with pytest.raises(MeasureError):
        paired_errors([1e-9, np.nan], reference, 0.0)


def test_clock_cycles_and_the_guard():
    clock = np.array([1.0, 13.5, 26.0]) * 1e-9
    assert list(clock_cycles(np.array([1.2, 13.0, 13.7, 25.0]) * 1e-9, clock)) == [0, 0, 1, 1]
    with pytest.raises(MeasureError):
        clock_cycles(np.array([13.52e-9]), clock)
    with pytest.raises(MeasureError):
        clock_cycles(np.array([27e-9]), clock)
    with pytest.raises(MeasureError):
        clock_cycles(np.array([2e-9]), clock[::-1])


def test_logic_level():
    assert logic_level(0.1, 1.2) == 0 and logic_level(1.15, 1.2) == 1
    with pytest.raises(MeasureError):
        logic_level(0.6, 1.2)
    with pytest.raises(MeasureError):
        logic_level(np.nan, 1.2)


def test_least_flagged_in_either_order():
    errors = np.array([0, 5, 10, 15, 20, 25, 30]) * 1e-12
    flags = np.array([0, 0, 0, 0, 1, 0, 1])
    assert least_flagged(errors, flags) == pytest.approx(20e-12)
    assert least_flagged(errors[::-1], flags[::-1]) == pytest.approx(20e-12)
    assert least_flagged(-errors, flags) == pytest.approx(20e-12)
    with pytest.raises(MeasureError):
        least_flagged(errors, np.zeros(7, dtype=int))
    with pytest.raises(MeasureError):
        least_flagged(errors, flags[:-1])
    with pytest.raises(MeasureError):
        least_flagged(errors, np.array([0, 0, 0, 0, 2, 0, 1]))


def test_wrong_decisions_in_either_order():
    errors = np.array([-60, -50, -10, 0, 10, 50, 60]) * 1e-12
    flags = np.array([1, 0, 1, 0, 0, 1, 1])
    assert wrong_decisions(errors, flags) == 2
    assert wrong_decisions(errors[::-1], flags[::-1]) == 2
    with pytest.raises(MeasureError):
        wrong_decisions(errors[3:5], flags[3:5])
    with pytest.raises(MeasureError):
        wrong_decisions(errors, flags[:3])


def test_decisions_read_the_following_cycle():
    cycles = np.array([0, 0, 1, 1])
    asked = np.array([-5, -5, 5, 5]) * 1e-12
    found = decisions(cycles, asked + 0.3e-12, asked, {1: 1, 2: 0})
    assert found == [(-5e-12, 1), (5e-12, 0)]
    with pytest.raises(MeasureError):
        decisions(cycles, asked, np.array([-5, 0, 5, 5]) * 1e-12, {1: 1, 2: 0})
    with pytest.raises(MeasureError):
        decisions(cycles, asked + 6e-12, asked, {1: 1, 2: 0})
    # 5 and 10 ps steps read as 9 and 6 ps: each within a step, but out of order
    near = np.array([5, 5, 10, 10]) * 1e-12
    assert len(decisions(cycles, near + 3e-12, near, {1: 0, 2: 1})) == 2
    with pytest.raises(MeasureError):
        decisions(cycles, np.array([9, 9, 6, 6]) * 1e-12, near, {1: 0, 2: 1})
    with pytest.raises(MeasureError):
        decisions(cycles, asked, asked, {1: 1})


def test_figures_of_a_sweep():
    found, asked, scored = synthetic_run(25e-12, 35e-12)
    result = figures(read_sweep(found, asked, scored, 1.2)[0], [0, 0, 1, 0])
    assert result == {"threshold_lead_ps": pytest.approx(25.0), "threshold_lag_ps": pytest.approx(35.0),
                      "flagged_50ps": 1, "flagged_0ps": 0, "test_seen": 1, "test_stray_cycles": 0,
                      "wrong_decisions": 0}
    late, asked, scored = synthetic_run(55e-12, 5e-12)
    result = figures(read_sweep(late, asked, scored, 1.2)[0], [0, 0, 0, 0])
    assert result["flagged_50ps"] == 0 and result["flagged_0ps"] == 0 and result["test_seen"] == 0
    assert result["wrong_decisions"] == 1 + 2 + 1
    with pytest.raises(MeasureError):
        figures([(0.0, 0), (50e-12, 1)], [0, 0, 1, 0])


def test_self_test_answer():
    assert flag_test_answer([0, 0, 1, 0]) == {"test_seen": 1, "stray": 0, "missed": 0}
    assert flag_test_answer([0, 0, 0, 0]) == {"test_seen": 0, "stray": 0, "missed": 1}

    # a flag stuck high answers, but every other cycle is stray
    assert flag_test_answer([1, 1, 1, 1]) == {"test_seen": 1, "stray": 3, "missed": 0}

    # wide a cycle early or a cycle late is a miss and a stray
    assert flag_test_answer([0, 1, 0, 0]) == {"test_seen": 0, "stray": 1, "missed": 1}
    assert flag_test_answer([0, 0, 0, 1]) == {"test_seen": 0, "stray": 1, "missed": 1}
    with pytest.raises(MeasureError):
        flag_test_answer([0, 0, 1])
    with pytest.raises(MeasureError):
        flag_test_answer([0, 0, 0.5, 0])


def test_charge_of_a_known_current():
    t = np.linspace(0.0, 4e-9, 401)
    current = np.where((t > 1e-9) & (t < 2e-9), -3e-6, 0.0)
    assert charge(t, current, 0.5e-9, 2.5e-9) == pytest.approx(-3e-15, rel=0.02)
    assert charge(t, -current, 0.5e-9, 2.5e-9) == pytest.approx(3e-15, rel=0.02)
    assert charge(t, current, 2.5e-9, 3.5e-9) == pytest.approx(0.0, abs=1e-20)
    with pytest.raises(MeasureError):
        charge(t, current, 3e-9, 5e-9)
    with pytest.raises(MeasureError):
        charge(t, np.full_like(t, np.nan), 0.5e-9, 2.5e-9)


def test_measured_thresholds_for_the_model(monkeypatch):
    import benches.flag as flag
    found, asked, scored = synthetic_run(20e-12, 40e-12)
    result = read_sweep(found, asked, scored, 1.2)[0]
    counts = []
    monkeypatch.setattr(flag, "sweep", lambda corner, count: (counts.append(count), (result, {}))[1])
    assert flag.measured_thresholds(None) == {"lead": pytest.approx(20e-12), "lag": pytest.approx(40e-12)}
    assert flag.measured_thresholds(None, 11) == {"lead": pytest.approx(20e-12), "lag": pytest.approx(40e-12)}
    assert counts == [flag.STEPS, 11]
