# ------------------------------------------------------------------------------
# test_pump_measure.py    pump currents, ripple, offset and spur arithmetic
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches.measure import MeasureError
from benches import pump
from benches.pump import (applied_pct, current_at, cycle_area, drift, droop_pct, fundamental, mismatch_pct,
                          nearest_code, sideband_dbc, slope_between, window_frequency, worst, zero_offset)


def sweep(slope_per_volt, mid=300e-6):
    v = np.round(np.arange(0.35, 0.8501, 0.01), 6)
    return v, mid * (1 + slope_per_volt * (v - 0.60))


# ------------------------------------------------------------------------------
# Currents
# ------------------------------------------------------------------------------

def test_current_at_interpolates():
    v, i = sweep(-0.1)
    assert current_at(v, i, 0.605) == pytest.approx(300e-6 * (1 - 0.1 * 0.005))


def test_droop_of_a_linear_current():
    v, i = sweep(-0.1)
    assert droop_pct(v, i) == pytest.approx(2.0, rel=1e-6)
    assert droop_pct(v, -i) == pytest.approx(2.0, rel=1e-6)


def test_droop_sees_a_bend_at_one_end_only():
    v, i = sweep(0.0)
    i = np.where(v > 0.75, i * (1 - 0.8 * (v - 0.75)), i)
    assert droop_pct(v, i) == pytest.approx(4.0, rel=1e-6)


def test_droop_ignores_points_outside_the_range():
    v, i = sweep(0.0)
    i[0] *= 0.5
    i[-1] *= 1.5
    assert droop_pct(v, i) == pytest.approx(0.0, abs=1e-9)


def test_worst_takes_the_larger_magnitude_in_either_order():
    assert worst([0.5, -3.0]) == -3.0
    assert worst([-3.0, 0.5]) == -3.0
    assert worst([2.0, 5.0]) == 5.0
    assert worst([5.0, 2.0]) == 5.0


def test_mismatch_sign_and_scale():
    assert mismatch_pct(303e-6, 297e-6) == pytest.approx(2.0)
    assert mismatch_pct(297e-6, 303e-6) == pytest.approx(-2.0)
    assert mismatch_pct(303e-6, -297e-6) == pytest.approx(2.0)


def test_garbled_sweeps_fail():
    v, i = sweep(0.0)
    with pytest.raises(MeasureError):
        droop_pct(v[:-1], i)
    with pytest.raises(MeasureError):
        droop_pct(v[::-1], i)
    with pytest.raises(MeasureError):
        droop_pct(v[10:], i[10:])
    bad = i.copy()
    bad[7] = np.nan
    with pytest.raises(MeasureError):
        droop_pct(v, bad)
    with pytest.raises(MeasureError):
        droop_pct(v, np.zeros_like(v))
    with pytest.raises(MeasureError):
        current_at(v, i, 0.9)
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, np.nan])
    with pytest.raises(MeasureError):
        mismatch_pct(0.0, 0.0)


# ------------------------------------------------------------------------------
# Ripple and offset
# ------------------------------------------------------------------------------

def ripple(amplitude, phase, slope=0.0, freq=320e6, cycles=12, steps=4000):
    t = np.linspace(0, cycles / freq, cycles * steps + 1)
    return t, 0.6 + slope * t + amplitude * np.cos(2 * np.pi * freq * t + phase)


def test_fundamental_amplitude_and_phase():
    t, v = ripple(2e-3, 0.7)
    found = fundamental(t, v, 320e6, 8)
    assert abs(found) == pytest.approx(2e-3, rel=1e-3)
    assert np.angle(found) == pytest.approx(0.7, abs=1e-3)


def test_fundamental_removes_a_drift():
    t, v = ripple(1e-4, 0.0, slope=2e3)
    assert abs(fundamental(t, v, 320e6, 8)) == pytest.approx(1e-4, rel=2e-2)


def test_fundamental_of_narrow_pulses():
    freq, width = 320e6, 150e-12
    t = np.linspace(0, 10 / freq, 200001)
    v = np.where((t * freq) % 1 < width * freq, 1.0, 0.0)
    expected = 2 * np.sin(np.pi * width * freq) / np.pi
    assert abs(fundamental(t, v, freq, 8)) == pytest.approx(expected, rel=1e-2)


def test_drift_of_a_ramp():
    t, v = ripple(1e-3, 0.3, slope=-5e3)
    assert drift(t, v, 1e-9, 1 / 320e6) == pytest.approx(-5e3, rel=1e-6)


def test_zero_offset_on_a_line():
    taus = (0.0, -10e-12)
    slopes = [2e3 * (tau + 4.5e-12) / 1e-12 for tau in taus]
    assert zero_offset(taus, slopes) == pytest.approx(-4.5e-12, abs=1e-16)
    assert zero_offset(taus[::-1], slopes[::-1]) == pytest.approx(-4.5e-12, abs=1e-16)


def test_bad_ripple_and_offset_inputs_fail():
    t, v = ripple(1e-3, 0.0, cycles=4)
    with pytest.raises(MeasureError):
        fundamental(t, v, 320e6, 8)
    with pytest.raises(MeasureError):
        fundamental(t, v[:-1], 320e6, 2)
    with pytest.raises(MeasureError):
        fundamental(t[::-1], v, 320e6, 2)
    with pytest.raises(MeasureError):
        drift(t[:10], v[:10], 0.0)
    with pytest.raises(MeasureError):
        zero_offset((0.0, 0.0), (1.0, 2.0))
    with pytest.raises(MeasureError):
        zero_offset((0.0, -1e-11), (1.0, 1.0))
    with pytest.raises(MeasureError):
        zero_offset((0.0,), (1.0,))


# ------------------------------------------------------------------------------
# Spur and VCO gain
# ------------------------------------------------------------------------------

def test_sideband_of_one_path():
    # 1 mV at 300 MHz/V: 300 kHz deviation, beta / 2 = 4.6875e-4
    assert sideband_dbc(300e6, 1e-3, 500e6, 0.0) == pytest.approx(-66.581, abs=1e-3)
    assert sideband_dbc(0.0, 0.0, 500e6, 1e-3) == pytest.approx(-62.144, abs=1e-3)


def test_sideband_paths_add_as_phasors():
    together = sideband_dbc(300e6, 1e-3, 300e6, 1e-3)
    apart = sideband_dbc(300e6, 1e-3, 300e6, 1e-3j)
    assert together == pytest.approx(sideband_dbc(300e6, 2e-3, 0.0, 0.0))
    assert apart == pytest.approx(together - 20 * np.log10(np.sqrt(2)))
    assert sideband_dbc(300e6, 1e-3, 300e6, -0.5e-3) == pytest.approx(sideband_dbc(300e6, 0.5e-3, 0.0, 0.0))


def test_sideband_refuses_no_ripple_or_bad_gain():
    with pytest.raises(MeasureError):
        sideband_dbc(300e6, 0.0, 500e6, 0.0)
    with pytest.raises(MeasureError):
        sideband_dbc(np.nan, 1e-3, 500e6, 0.0)


def test_window_frequency_of_a_sine():
    t = np.linspace(0, 3e-9, 30001)
    v = np.sin(2 * np.pi * np.where(t < 1.5e-9, 9.90e9 * t, 9.90e9 * 1.5e-9 + 9.95e9 * (t - 1.5e-9)))
    assert window_frequency(t, v, 0.2e-9, 1.4e-9) == pytest.approx(9.90e9, rel=1e-5)
    assert window_frequency(t, v, 1.6e-9, 3e-9) == pytest.approx(9.95e9, rel=1e-5)
    with pytest.raises(MeasureError):
        window_frequency(t, v, 1.0e-9, 1.1e-9)


def test_nearest_code_between_two_bands():
    assert nearest_code((8, 20), (10.40e9, 9.44e9)) == 14
    assert nearest_code((20, 8), (9.44e9, 10.40e9)) == 14
    assert nearest_code((8, 20), (9.00e9, 8.80e9)) == 0
    with pytest.raises(MeasureError):
        nearest_code((8, 8), (10.0e9, 9.0e9))


# ------------------------------------------------------------------------------
# Area of vp and the applied mismatch
# ------------------------------------------------------------------------------

def decay_train(charge, resistance=3.9e3, capacitance=0.9e-12, period=1 / 320e6, cycles=40, steps=2000):
    """Periodic steady state of one charge kick a period into R parallel C."""
    tau = resistance * capacitance
    t = np.linspace(0, cycles * period, cycles * steps + 1)
    phase = t % period
    step = charge / capacitance
    return t, step * np.exp(-phase / tau) / (1 - np.exp(-period / tau))


def test_cycle_area_of_a_kick_train_is_charge_times_resistance():
    t, v = decay_train(20e-15)
    assert cycle_area(t, v, t[-1] - 8 / 320e6) == pytest.approx(20e-15 * 3.9e3, rel=2e-3)


def test_cycle_area_of_a_constant_and_of_a_sine():
    t = np.linspace(0, 10 / 320e6, 20001)
    assert cycle_area(t, np.full_like(t, 2e-3), 1 / 320e6) == pytest.approx(2e-3 / 320e6, rel=1e-9)
    sine = 5e-3 * np.sin(2 * np.pi * 320e6 * t)
    assert abs(cycle_area(t, sine, 1.3 / 320e6)) < 1e-6 * 5e-3 / 320e6


def test_cycle_area_refuses_bad_traces():
    t = np.linspace(0, 10 / 320e6, 2001)
    v = np.zeros_like(t)
    with pytest.raises(MeasureError):
        cycle_area(t, v[:-1], 0.0)
    with pytest.raises(MeasureError):
        cycle_area(t, v, t[-1] - 0.5 / 320e6)
    with pytest.raises(MeasureError):
        cycle_area(t, v, -1e-9)
    bad = v.copy()
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        cycle_area(t, bad, 0.0)


def test_slope_between_in_either_order():
    assert slope_between((-5e-12, 5e-12), (1.0, 3.0)) == pytest.approx(2e11)
    assert slope_between((5e-12, -5e-12), (3.0, 1.0)) == pytest.approx(2e11)
    assert slope_between((-5e-12, 5e-12), (3.0, 1.0)) == pytest.approx(-2e11)
    with pytest.raises(MeasureError):
        slope_between((1e-12, 1e-12), (1.0, 2.0))
    with pytest.raises(MeasureError):
        slope_between((1e-12,), (1.0,))


def test_applied_mismatch_must_move_by_about_three_percent():
    assert applied_pct(0.1, 3.05, "up") == pytest.approx(2.95)
    assert applied_pct(0.1, -2.8, "dn") == pytest.approx(-2.9)
    with pytest.raises(MeasureError):
        applied_pct(0.1, 0.12, "up")
    with pytest.raises(MeasureError):
        applied_pct(0.1, 6.5, "up")


# ------------------------------------------------------------------------------
# Lock point and proportional response for the loop bench
# ------------------------------------------------------------------------------

class FakeCorner:
    vdd = 1.2
    vcc = 2.5


def fake_lock_runs(monkeypatch, zero, area_per_s, drift_per_s=1e15):
    """Replace ngspice by traces whose drift and area follow the offset."""
    seen = []

    def simulate(corner, name, body, count):
        tau = float(name.rsplit("_", 1)[1][:-2]) * 1e-15
        seen.append((name, tau))
        t = np.linspace(0, (pump.LOCK_CYCLES + 0.5) * pump.PERIOD, 40001)
        up = np.where((t / pump.PERIOD) % 1 < 0.05, corner.vdd, 0.0)
        vi = 0.6 + drift_per_s * (tau - zero) * t
        vref = np.full_like(t, 0.6)
        ripple = 4e-3 * np.sin(2 * np.pi * t / pump.PERIOD)
        vp = vref + area_per_s * tau / pump.PERIOD + ripple
        return [t, vp, vi, up, up, vref][:count + 1]

    monkeypatch.setattr(pump, "simulate", simulate)
    return seen


def test_lock_point_finds_the_zero_of_the_drift(monkeypatch):
    seen = fake_lock_runs(monkeypatch, zero=3.2e-12, area_per_s=3.9)
    assert pump.lock_point(FakeCorner(), 0.6) == pytest.approx(3.2e-12, abs=1e-15)
    assert len(seen) == 2 and all(name.startswith("lock_") for name, _ in seen)
    assert pump.lock_point(FakeCorner(), 0.6, folder_prefix="loop_lock") == pytest.approx(3.2e-12, abs=1e-15)
    assert all(name.startswith("loop_lock_") for name, _ in seen[2:])


def test_lock_point_keeps_the_sign(monkeypatch):
    fake_lock_runs(monkeypatch, zero=-7.5e-12, area_per_s=3.9)
    assert pump.lock_point(FakeCorner(), 0.45) == pytest.approx(-7.5e-12, abs=1e-15)


def test_vp_area_per_ps_in_millivolt_nanoseconds(monkeypatch):
    fake_lock_runs(monkeypatch, zero=0.0, area_per_s=3.9)
    assert pump.vp_area_per_ps(FakeCorner(), 0.6) == pytest.approx(3.9, rel=1e-3)
    fake_lock_runs(monkeypatch, zero=0.0, area_per_s=1.95)
    assert pump.vp_area_per_ps(FakeCorner(), 0.6) == pytest.approx(1.95, rel=1e-3)


def test_lock_point_fails_without_pulses(monkeypatch):
    fake_lock_runs(monkeypatch, zero=0.0, area_per_s=3.9)
    quiet = pump.simulate

    def no_pulses(corner, name, body, count):
        t, vp, vi, up, down, vref = quiet(corner, name, body, count)
        return [t, vp, vi, np.zeros_like(t), down, vref]

    monkeypatch.setattr(pump, "simulate", no_pulses)
    with pytest.raises(MeasureError):
        pump.lock_point(FakeCorner(), 0.6)


# ------------------------------------------------------------------------------
# Mismatch sample
# ------------------------------------------------------------------------------

def sampled_bench(tmp_path, monkeypatch, up=309e-6, down=300e-6, seed="10001"):
    """Environment of a signoff run with the pump cells, and ngspice replaced by a DC sweep."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in sorted(pump.CELLS)))
    for name, value in (("HEADER", tmp_path / "header.spice"), ("NETLIST", netlist), ("DIR", tmp_path / "run"),
                        ("CORNER", "tt"), ("SEED", seed)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    decks = []

    def run(corner, name, text):
        decks.append(name)
        v = np.round(np.arange(0.35, 0.8501, 0.01), 6)
        for side, current in (("up", up), ("down", -down)):
            data = np.column_stack([v, np.full_like(v, current), v, np.full_like(v, 3 * current)])
            np.savetxt(corner.folder / f"{name}_{side}.txt", data)
        return ""

    monkeypatch.setattr(pump, "run", run)
    return decks


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_a_mismatch_sample_measures_only_the_dc_match(tmp_path, monkeypatch, capsys):
    decks = sampled_bench(tmp_path, monkeypatch, up=309e-6, down=300e-6)
    pump.main()
    found = figures(capsys.readouterr().out)
    assert found["mismatch_pct"] == pytest.approx(2.956, abs=1e-3)
    assert "static_offset_worst_ps" not in found and "spur_dbc" not in found
    assert decks == ["currents"]
    sampled_bench(tmp_path, monkeypatch, up=300e-6, down=309e-6)
    pump.main()
    assert figures(capsys.readouterr().out)["mismatch_pct"] == pytest.approx(-2.956, abs=1e-3)


def test_a_mismatch_sample_fails_when_its_simulation_fails(tmp_path, monkeypatch):
    sampled_bench(tmp_path, monkeypatch)

    def broken(corner, name, text):
        raise pump.SimulationError("ngspice failed")

    monkeypatch.setattr(pump, "run", broken)
    with pytest.raises(pump.SimulationError):
        pump.main()


def test_a_mismatch_sample_fails_without_the_pump_cells(tmp_path, monkeypatch):
    sampled_bench(tmp_path, monkeypatch)
    (tmp_path / "cells.spice").write_text(".subckt bias a b\n.ends\n")
    with pytest.raises(pump.BenchError):
        pump.main()
