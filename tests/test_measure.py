# ------------------------------------------------------------------------------
# test_measure.py    edges, frequency and phase error
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches.measure import MeasureError, edges, error_ratio, frequency, phase_errors, window_mean


def sine(frequency_hz, delay=0.0, cycles=20, steps=200):
    t = np.linspace(0, cycles / frequency_hz, cycles * steps + 1)
    return t, np.sin(2 * np.pi * frequency_hz * (t - delay))


# ------------------------------------------------------------------------------
# Edges and frequency
# ------------------------------------------------------------------------------

def test_rising_edges_of_a_sine():
    t, v = sine(1e9, delay=0.1037e-9)
    found = edges(t, v, 0.0, "rise")
    assert found[0] == pytest.approx(0.1037e-9, abs=1e-14)
    assert np.allclose(np.diff(found), 1e-9, atol=1e-14)


def test_falling_edges_lie_half_a_cycle_from_rising():
    t, v = sine(1e9, delay=0.1037e-9)
    rising = edges(t, v, 0.0, "rise")
    falling = edges(t, v, 0.0, "fall")
    assert falling[0] == pytest.approx(0.6037e-9, abs=1e-14)
    assert rising[1] - falling[0] == pytest.approx(0.5e-9, abs=1e-14)


def test_frequency_of_a_known_sine():
    t, v = sine(9.92e9, cycles=40)
    assert frequency(edges(t, v, 0.0)) == pytest.approx(9.92e9, rel=1e-6)


def test_garbled_traces_fail():
    t, v = sine(1e9)
    with pytest.raises(MeasureError):
        edges(t, v[:-1], 0.0)
    with pytest.raises(MeasureError):
        edges(t[::-1], v, 0.0)
    bad = v.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        edges(t, bad, 0.0)
    with pytest.raises(MeasureError):
        edges(t, v, 0.0, "up")
    with pytest.raises(MeasureError):
        frequency([1e-9, 2e-9])
    with pytest.raises(MeasureError):
        frequency([3e-9, 2e-9, 1e-9])


# ------------------------------------------------------------------------------
# Phase error and ratio
# ------------------------------------------------------------------------------

def test_phase_error_sign_and_pairing():
    reference = np.arange(10) * 3.125e-9
    feedback = reference + 20e-12
    assert np.allclose(phase_errors(reference, feedback), 20e-12)
    assert np.allclose(phase_errors(feedback, reference), -20e-12)


def test_a_slip_shows_as_a_period():
    reference = np.arange(10) * 3.125e-9
    feedback = np.delete(reference, 4) + 1e-12
    errors = phase_errors(reference, feedback)
    assert errors[3] == pytest.approx(1e-12)
    assert errors[4] == pytest.approx(3.125e-9 + 1e-12)


def test_error_ratio_takes_the_worst_in_either_order():
    errors = np.zeros(45)
    errors[36] = 6e-12
    errors[38] = -9e-12
    assert error_ratio(errors, 20e-12) == pytest.approx(0.45)
    errors[36], errors[38] = -9e-12, 6e-12
    assert error_ratio(errors, 20e-12) == pytest.approx(0.45)


def test_error_ratio_window_is_cycles_36_to_40():
    errors = np.zeros(45)
    errors[34] = 19e-12
    errors[40] = 19e-12
    assert error_ratio(errors, 20e-12) == 0.0
    errors[35] = 10e-12
    assert error_ratio(errors, 20e-12) == pytest.approx(0.5)


def test_error_ratio_is_taken_about_the_lock_point():
    errors = np.full(45, 13e-12)
    errors[37] = 13e-12 - 4e-12
    errors[39] = 13e-12 + 2e-12
    assert error_ratio(errors, 20e-12, lock=13e-12) == pytest.approx(0.2)
    assert error_ratio(errors, 20e-12, lock=-13e-12) == pytest.approx(28e-12 / 20e-12)
    errors[37], errors[39] = 13e-12 + 2e-12, 13e-12 - 4e-12
    assert error_ratio(errors, 20e-12, lock=13e-12) == pytest.approx(0.2)


def test_error_ratio_refuses_short_or_bad_input():
    with pytest.raises(MeasureError):
        error_ratio(np.zeros(39), 20e-12)
    with pytest.raises(MeasureError):
        error_ratio(np.zeros(45), 0.0)
    bad = np.zeros(45)
    bad[37] = np.inf
    with pytest.raises(MeasureError):
        error_ratio(bad, 20e-12)
    with pytest.raises(MeasureError):
        error_ratio(np.zeros(45), 20e-12, lock=np.nan)


# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------

def test_window_mean_of_a_ramp_and_a_step():
    t = np.linspace(0, 10e-9, 1001)
    assert window_mean(t, 0.1 * t / 1e-9, 2e-9, 6e-9) == pytest.approx(0.4, rel=1e-9)
    step = np.where(t < 4e-9, 0.6, 0.7)
    assert window_mean(t, step, 2e-9, 6e-9) == pytest.approx(0.65, abs=1e-3)
    assert window_mean(t, step, 5e-9, 9e-9) == pytest.approx(0.7, rel=1e-9)


def test_window_mean_refuses_a_window_outside_or_backwards():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        window_mean(t, np.ones_like(t), 6e-9, 2e-9)
    with pytest.raises(MeasureError):
        window_mean(t, np.ones_like(t), 8e-9, 12e-9)
    with pytest.raises(MeasureError):
        window_mean(t[:1], np.ones(1), 0.0, 1e-9)


def test_window_mean_weights_by_time():
    t = np.array([0.0, 1.0, 1.1, 4.0])
    v = np.array([0.0, 1.0, 1.1, 4.0])
    assert window_mean(t, v, 0.0, 4.0) == pytest.approx(2.0)
    assert window_mean(t, v, 1.0, 3.0) == pytest.approx(2.0)


def test_window_mean_refuses_a_window_past_the_end():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        window_mean(t, t, 0.5, 1.5)
    with pytest.raises(MeasureError):
        window_mean(t, t, 0.6, 0.4)
