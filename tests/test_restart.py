# ------------------------------------------------------------------------------
# test_restart.py    restart bench measurement and stimulus
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from benches.measure import MeasureError
from benches.restart import (T_REF, carried_state, control_pwl, drift, frequency_drift, frequency_error_ppm,
                             label, reference_held, releasing_edge, restart_latency, settling_time, slowest)
from benches.spice import SimulationError

CASES = Path(__file__).parent / "cases"


def edge_train(frequency_hz, count=41, first=1e-9):
    return first + np.arange(count) / frequency_hz


# ------------------------------------------------------------------------------
# Frequency error
# ------------------------------------------------------------------------------

def test_frequency_error_reads_ppm_with_its_sign():
    before = edge_train(9.92e9)
    after = edge_train(9.92e9 * (1 + 12e-6), first=5e-9)
    assert frequency_error_ppm(before, after) == pytest.approx(12.0, abs=0.01)
    assert frequency_error_ppm(after, before) == pytest.approx(-12.0, abs=0.01)


def test_frequency_error_refuses_short_or_garbled_edges():
    with pytest.raises(MeasureError):
        frequency_error_ppm(edge_train(9.92e9), [1e-9, 2e-9])
    garbled = edge_train(9.92e9)
    garbled[7] = np.nan
    with pytest.raises(MeasureError):
        frequency_error_ppm(garbled, edge_train(9.92e9))


def test_frequency_drift_of_a_chirp():
    # 9.92 GHz rising by 5 ppm a nanosecond: phase 2 pi f0 (t + a t^2 / 2)
    f0, rate = 9.92e9, 5e-6 / 1e-9
    cycles = np.arange(41)
    times = (-1 + np.sqrt(1 + 2 * rate * cycles / f0)) / rate
    assert frequency_drift(times) == pytest.approx(5.0, rel=0.02)
    assert frequency_drift(-times[::-1]) == pytest.approx(-5.0, rel=0.02)
    assert frequency_drift(edge_train(9.92e9)) == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(MeasureError):
        frequency_drift(edge_train(9.92e9, count=5))


# ------------------------------------------------------------------------------
# Drift
# ------------------------------------------------------------------------------

def test_drift_fits_the_slope_after_its_start():
    t = np.linspace(0, 100e-6, 501)
    rate = 20e-12 / 15e-12                          # 20 pA into 15 pF
    v = 0.6 + rate * t + 1e-7 * np.sin(2e6 * t)
    v[t < 5e-6] += 3e-3                             # entry transient left out of the fit
    assert drift(t, v, 10e-6) * 15e-12 == pytest.approx(20e-12, rel=0.01)
    assert drift(t, 1.2 - v + 0.6, 10e-6) * 15e-12 == pytest.approx(-20e-12, rel=0.01)


def test_drift_refuses_missing_or_garbled_series():
    t = np.linspace(0, 1e-6, 50)
    with pytest.raises(MeasureError):
        drift(t, t, 2e-6)
    with pytest.raises(MeasureError):
        drift(t, t[:-1], 0.0)
    bad = t.copy()
    bad[3] = np.inf
    with pytest.raises(MeasureError):
        drift(t, bad, 0.0)
    with pytest.raises(MeasureError):
        drift(t[::-1], t, 0.0)


# ------------------------------------------------------------------------------
# Release and latency
# ------------------------------------------------------------------------------

def test_releasing_edge_is_the_last_before_the_release():
    reference = 0.2e-9 + T_REF * np.arange(4)
    assert releasing_edge(reference, reference[2] + 0.4e-9) == pytest.approx(reference[2])
    with pytest.raises(MeasureError):
        releasing_edge(reference, reference[2] + 0.6 * T_REF)
    with pytest.raises(MeasureError):
        releasing_edge(reference, reference[0] - 0.1e-9)


def test_restart_latency_counts_from_the_edge_not_the_release():
    period = 1 / 9.92e9
    edge, release = 10e-9, 10.35e-9
    feedback = np.array([9.0e-9, 10.2e-9, edge + 31 * period + 0.42e-9, edge + 62 * period + 0.42e-9])
    assert restart_latency(edge, release, feedback, period) == pytest.approx(0.42e-9, abs=1e-15)
    early = np.array([edge + 16 * period])
    assert restart_latency(edge, release, early, period) == pytest.approx(-15 * period, abs=1e-15)


def test_restart_latency_refuses_missing_or_late_edges():
    period = 1 / 9.92e9
    with pytest.raises(MeasureError):
        restart_latency(10e-9, 10.3e-9, np.array([9e-9]), period)
    with pytest.raises(MeasureError):
        restart_latency(10e-9, 10.3e-9, np.array([10e-9 + 70 * period]), period)
    with pytest.raises(MeasureError):
        restart_latency(10e-9, 10.3e-9, np.array([12e-9]), -period)


# ------------------------------------------------------------------------------
# Settling and the slowest current
# ------------------------------------------------------------------------------

def test_settling_time_of_an_exponential():
    t = np.linspace(0, 100e-9, 10001)
    since = 10e-9
    v = 100e-6 * (1 + 0.5 * np.exp(-np.clip(t - since, 0, None) / 5e-9))
    assert settling_time(t, v, since, 100e-6) == pytest.approx(5e-9 * np.log(50), abs=0.02e-9)
    assert settling_time(t, 200e-6 - v, since, 100e-6) == pytest.approx(5e-9 * np.log(50), abs=0.02e-9)
    assert settling_time(t, np.full_like(t, 100e-6), since, 100e-6) == 0.0
    with pytest.raises(MeasureError):
        settling_time(t, v, since, 0.0)


def test_slowest_picks_the_largest_in_either_order():
    assert slowest({"ivco": 9.8, "idiv1": 12.1}) == ("idiv1", 12.1)
    assert slowest({"idiv1": 12.1, "ivco": 9.8}) == ("idiv1", 12.1)
    with pytest.raises(MeasureError):
        slowest({})


# ------------------------------------------------------------------------------
# Stimulus and carried state
# ------------------------------------------------------------------------------

def test_control_pwl_ramps_each_change():
    assert control_pwl(0, [(1e-9, 1)], 1.2) == "0.000000e+00 0 1.000000e-09 0 1.050000e-09 1.2"


def test_reference_stays_high_after_its_last_edge():
    rising = [1e-9, 1e-9 + T_REF]
    points = np.array(reference_held(rising, 1.2).split(), dtype=float).reshape(-1, 2)
    assert points[-1, 1] == 1.2 and points[-1, 0] == pytest.approx(rising[-1] + 30e-12)
    assert np.all(np.diff(points[:, 0]) >= 0)
    started = np.array(reference_held(rising, 1.2, start_high=True).split(), dtype=float).reshape(-1, 2)
    assert started[0, 1] == 1.2 and started[2, 1] == 0.0


def test_label_keeps_the_last_name_and_marks_currents():
    assert [label(probe) for probe in ("v(xs.xcpi.po)", "v(vi)", "i(vcc)")] == ["po", "vi", "i_vcc"]


def test_carried_state_drops_the_coil_inside(tmp_path):
    state = carried_state(CASES / "state_tt.txt")
    assert not any("xs.xcoil." in line for line in state)
    assert ".ic v(xs.coil_p)=2.49973" in state
    garbled = tmp_path / "state.txt"
    garbled.write_text("* Intermediate Transient Solution\n.ic v(vi) = 0.59\n")
    with pytest.raises(SimulationError):
        carried_state(garbled)
    with pytest.raises(FileNotFoundError):
        carried_state(tmp_path / "absent.txt")
