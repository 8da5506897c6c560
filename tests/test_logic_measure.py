# ------------------------------------------------------------------------------
# test_logic_measure.py    lock and settling times
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from logic.measure import MeasureError, first_rise, settle_time

PERIOD = 1 / 320e6


def decay(cycles=2000, start=100e-12, tau=50e-9, ppm=0.0):
    t = np.arange(cycles) * PERIOD
    return t, start * np.exp(-t / tau), np.full(cycles, ppm)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_settle_of_an_exponential_decay():
    t, phase, freq = decay()
    # 100 ps falls to 10 ps after tau ln 10 = 115.1 ns
    assert settle_time(t, phase, freq, 0.0) == pytest.approx(50e-9 * np.log(10), abs=PERIOD)


def test_settle_ignores_the_sign_of_the_error():
    t, phase, freq = decay()
    assert settle_time(t, -phase, -freq, 0.0) == settle_time(t, phase, freq, 0.0)


def test_settle_waits_for_the_frequency():
    t, phase, _ = decay()
    freq = np.where(t < 300e-9, 2.0, 0.5)
    assert settle_time(t, phase, freq, 0.0) == pytest.approx(300e-9, abs=PERIOD)


def test_settle_counts_from_start():
    t, phase, freq = decay()
    assert settle_time(t, phase, freq, 40e-9) == pytest.approx(50e-9 * np.log(10) - 40e-9, abs=PERIOD)


def test_settle_after_the_last_excursion():
    t, phase, freq = decay()
    phase[1000] = 15e-12
    assert settle_time(t, phase, freq, 0.0) == pytest.approx(t[1001], abs=1e-15)


def test_no_settle_when_the_error_ends_undefined():
    t, phase, freq = decay()
    phase[-5:] = np.nan
    assert settle_time(t, phase, freq, 0.0) is None


def test_no_settle_when_the_settled_stretch_is_too_short():
    t, phase, freq = decay()
    assert settle_time(t, phase, freq, 0.0, hold=t[-1]) is None


def test_garbled_traces_fail():
    t, phase, freq = decay()
    with pytest.raises(MeasureError):
        settle_time(t, phase[:-1], freq, 0.0)
    with pytest.raises(MeasureError):
        settle_time(t[::-1], phase, freq, 0.0)
    with pytest.raises(MeasureError):
        settle_time(t, phase, freq, -1e-6)
    with pytest.raises(MeasureError):
        settle_time(t[:1], phase[:1], freq[:1], 0.0)
    with pytest.raises(MeasureError):
        settle_time(np.where(t > 1e-7, np.nan, t), phase, freq, 0.0)
    with pytest.raises(MeasureError):
        settle_time(t, phase, freq, 0.0, phase_limit=0.0)


# ------------------------------------------------------------------------------
# Rising flags
# ------------------------------------------------------------------------------

def test_first_rise_after_a_time():
    t = np.arange(10) * PERIOD
    flag = np.array([0, 1, 1, 0, 0, 0, 1, 1, 0, 0])
    assert first_rise(t, flag) == pytest.approx(t[1])
    assert first_rise(t, flag, after=t[2]) == pytest.approx(t[6])
    assert first_rise(t, flag, after=t[7]) is None


def test_first_rise_needs_a_clear_flag_first():
    t = np.arange(5) * PERIOD
    assert first_rise(t, np.ones(5)) is None


def test_first_rise_rejects_garbled_flags():
    t = np.arange(5) * PERIOD
    with pytest.raises(MeasureError):
        first_rise(t, np.array([0, 2, 1, 0, 0]))
    with pytest.raises(MeasureError):
        first_rise(t, np.zeros(4))
