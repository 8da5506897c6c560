# ------------------------------------------------------------------------------
# test_model_blocks.py    block measurements of the model bench
# ------------------------------------------------------------------------------

import re

import numpy as np
import pytest

from benches import pump
from benches.measure import MeasureError
from benches.spice import SimulationError
from model import blocks
from model.blocks import (T_REF, exponential_fit, first_error, impulse_time, lc_table, overlap_width,
                          paired_offsets, ran_at, trimmed_latency)
from model import blocks
from model.zloop import ModelError, Params


def square(t, rising, width, high=1.2, edge=20e-12):
    """Trapezoid pulses of the given width starting at each rising time."""
    v = np.zeros_like(t)
    for start in rising:
        v = np.maximum(v, np.clip((t - start) / edge, 0, 1) * np.clip((start + width + edge - t) / edge, 0, 1))
    return v * high


# ------------------------------------------------------------------------------
# Edges and pulses
# ------------------------------------------------------------------------------

def test_paired_offsets_pair_each_reference_with_its_nearest_fb_edge():
    reference = 1e-9 + T_REF * np.arange(10)
    assert np.allclose(paired_offsets(reference, reference + 7e-12, 0.0), 7e-12)
    assert np.allclose(paired_offsets(reference, reference - 7e-12, 0.0), -7e-12)
    with pytest.raises(MeasureError):
        paired_offsets(reference, reference + T_REF / 3, 0.0)
    with pytest.raises(MeasureError):
        paired_offsets(reference[:1], reference, 0.0)


def test_overlap_width_reads_the_reset_pulse():
    t = np.arange(0, 20e-9, 1e-12)
    rising = 1e-9 + T_REF * np.arange(6)
    up = square(t, rising, 180e-12)
    down = square(t, rising + 30e-12, 150e-12)
    assert overlap_width(t, up, down, 0.6, 0.0) == pytest.approx(150e-12, abs=2e-12)
    assert overlap_width(t, down, up, 0.6, 0.0) == pytest.approx(150e-12, abs=2e-12)
    with pytest.raises(MeasureError):
        overlap_width(t, up, square(t, rising + 1e-9, 150e-12), 0.6, 0.0)


# ------------------------------------------------------------------------------
# Proportional pulse
# ------------------------------------------------------------------------------

def periodic_decay(t, starts, area, tau, delay):
    """Periodic train of impulses of area at delay after each start, decaying with tau."""
    v = np.zeros_like(t)
    for start in starts:
        late = t >= start + delay
        v[late] += area / tau * np.exp(-(t[late] - start - delay) / tau)
    return v


def test_exponential_fit_and_impulse_time_of_a_known_train():
    t = np.arange(0, 60e-9, 2e-12)
    starts = 1e-9 + T_REF * np.arange(19)
    area, tau, delay = 50e-12, 3.5e-9, 0.4e-9
    v = periodic_decay(t, starts, area, tau, delay) + 1e-3
    fitted, level = exponential_fit(t, v, starts[10:17], 1.2e-9, T_REF - 0.2e-9)
    assert fitted == pytest.approx(tau, rel=0.03)
    assert impulse_time(area, fitted, level, 1.2e-9) == pytest.approx(delay, abs=0.05e-9)
    shorter = periodic_decay(t, starts, area, 2.0e-9, delay)
    assert exponential_fit(t, shorter, starts[10:17], 1.2e-9, T_REF - 0.2e-9)[0] == pytest.approx(2.0e-9, rel=0.03)
    with pytest.raises(MeasureError):
        impulse_time(-area, tau, 1e-3, 1.2e-9)


# ------------------------------------------------------------------------------
# Lock point on the edge paths
# ------------------------------------------------------------------------------

class FakeCorner:
    vdd = 1.2
    vcc = 2.5
    header = "header.spice"
    netlist = "cells.spice"

    def __init__(self, folder):
        self.folder = folder


REF_PATH, FB_PATH, TAU_P, IMPULSE = 0.21e-9, 0.06e-9, 1.2e-9, 0.4e-9


def fake_paths(monkeypatch, zero, area_per_s=5.5, drift_per_s=1e15, pulses=True):
    """Replace ngspice by traces of the edge-path deck: ref_pfd and fb follow their
    sources through fixed path delays, vi drifts with the offset from zero (which moves
    with the pump scale), and vp carries a decaying pulse whose area follows the offset."""
    decks = {}

    def run(corner, name, text):
        decks[name] = text
        return ""

    def columns(path, count):
        text = decks[path.stem]
        delay = float(re.search(r"(?m)^vfbp fbps 0 pulse\(\S+ \S+ (\S+)", text).group(1)) - 1e-9
        scale = float(re.search(r"up_scale=(\S+)", text).group(1))
        stop = float(re.search(r"(?m)^tran \S+ (\S+)", text).group(1))
        t = np.arange(0, stop, 2e-12)
        starts = 1e-9 + T_REF * np.arange(int((stop - 1e-9) / T_REF) + 1)
        tau = delay + FB_PATH - REF_PATH
        offset = tau - zero - 100e-12 * (scale - 1)
        ref = square(t, starts + REF_PATH, T_REF / 2)
        fb = square(t, starts + REF_PATH + tau, T_REF / 2)
        up = square(t, starts + REF_PATH, 150e-12) if pulses else np.zeros_like(t)
        down = square(t, starts + REF_PATH + 20e-12, 130e-12)
        vref = np.full_like(t, 0.6)
        vp = vref + periodic_decay(t, starts, 30e-12 + area_per_s * offset, TAU_P, IMPULSE)
        vi = 0.6 + drift_per_s * offset * t
        return [t, ref, fb, vp, vi, vref, up, down][:count + 1]

    monkeypatch.setattr(blocks.spice, "run", run)
    monkeypatch.setattr(blocks.spice, "columns", columns)
    monkeypatch.setattr(blocks.spice, "deck", lambda corner, title, body, parents=(): body)
    return decks


def test_path_run_reads_fb_minus_ref_pfd_at_the_pfd_inputs(tmp_path, monkeypatch):
    fake_paths(monkeypatch, zero=0.0)
    found = blocks.path_run(FakeCorner(tmp_path), "path_a", 0.5e-9, 0.6)
    assert found["tau"] == pytest.approx(0.5e-9 + FB_PATH - REF_PATH, abs=0.2e-12)
    assert found["delay"] == 0.5e-9
    assert blocks.path_delay(FakeCorner(tmp_path), 0.6) == pytest.approx(REF_PATH - FB_PATH, abs=0.2e-12)


def test_lock_point_finds_the_zero_of_the_drift(tmp_path, monkeypatch):
    decks = fake_paths(monkeypatch, zero=9.4e-12)
    lock = blocks.lock_point(FakeCorner(tmp_path), 0.6)
    assert lock["lock"] == pytest.approx(9.4e-12, abs=0.05e-12)
    # the source delay that puts fb on the lock point
    assert lock["lock_delay"] + FB_PATH - REF_PATH == pytest.approx(9.4e-12, abs=0.05e-12)
    assert lock["vp_area"] == pytest.approx(5.5, rel=0.02)
    assert lock["trst"] == pytest.approx(130e-12, abs=3e-12)
    assert lock["tau_p"] == pytest.approx(TAU_P, rel=0.05)
    assert sorted(decks) == ["path_0", "path_1", "path_delay"]


def test_lock_point_keeps_the_sign_and_the_pump_scale(tmp_path, monkeypatch):
    decks = fake_paths(monkeypatch, zero=-7.5e-12)
    assert blocks.lock_point(FakeCorner(tmp_path), 0.6)["lock"] == pytest.approx(-7.5e-12, abs=0.05e-12)
    up = blocks.lock_point(FakeCorner(tmp_path), 0.6, 1.03, "path_up3", centre=0.15e-9, workers=1)
    down = blocks.lock_point(FakeCorner(tmp_path), 0.6, 0.97, "path_dn3", centre=0.15e-9, workers=1)
    assert up["lock"] == pytest.approx(-4.5e-12, abs=0.05e-12)
    assert down["lock"] == pytest.approx(-10.5e-12, abs=0.05e-12)
    assert {"path_up3_0", "path_up3_1", "path_dn3_0", "path_dn3_1"} <= set(decks)
    assert "path_up3_delay" not in decks


def test_lock_point_fails_without_pulses_or_drift(tmp_path, monkeypatch):
    fake_paths(monkeypatch, zero=0.0, pulses=False)
    with pytest.raises(MeasureError):
        blocks.lock_point(FakeCorner(tmp_path), 0.6)
    fake_paths(monkeypatch, zero=0.0, drift_per_s=0.0)
    with pytest.raises(MeasureError):
        blocks.lock_point(FakeCorner(tmp_path), 0.6)


def test_path_run_fails_on_a_missing_trace(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks.spice, "run", lambda corner, name, text: "")
    with pytest.raises(SimulationError):
        blocks.path_run(FakeCorner(tmp_path), "path_missing", 0.0, 0.6)


def test_path_deck_sets_the_pump_scale_in_both_pumps():
    body = blocks.path_deck(FakeCorner(None), "path_0", 0.1e-9, 0.6, 50e-9, scale=1.03)
    assert body.count("up_scale=1.03") == 2
    assert pump.pumps(1.03) in body


# ------------------------------------------------------------------------------
# Band table
# ------------------------------------------------------------------------------

def test_lc_table_rebuilds_a_binary_bank():
    inductance, fixed = 0.5e-9, 400e-15
    units = np.array([5.0, 10.3, 19.6, 41.0, 80.2]) * 1e-15       # bits not exactly binary
    codes = np.arange(32)
    capacitance = fixed + np.array([sum(units[k] for k in range(5) if code >> k & 1) for code in codes])
    exact = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    run = [0, 1, 2, 4, 8, 16, 31]
    table, miss = lc_table(run, exact[run])
    assert np.allclose(table, exact, rtol=1e-9)
    assert miss < 1e-3
    with pytest.raises(MeasureError):
        lc_table([0, 8, 16, 24, 31], exact[[0, 8, 16, 24, 31]])       # bits 0 to 2 never set alone
    with pytest.raises(MeasureError):
        lc_table(run, exact[run][::-1])


# ------------------------------------------------------------------------------
# Restart latency
# ------------------------------------------------------------------------------

def test_first_error_takes_out_the_vco_frequency():
    t = np.arange(0, 16e-9, 1e-12)
    reference = 1e-9 + T_REF * np.arange(5)
    release_edge = reference[2]
    f_vco = 31 * 320e6 * (1 + 500e-6)
    ref = square(t, reference, T_REF / 2)
    ref_pfd = square(t, reference + 0.3e-9, T_REF / 2)
    start = (t > release_edge + 0.2e-9).astype(float) * 1.2
    fb_first = reference[3] + 0.3e-9 + 12e-12 + (31 / f_vco - T_REF)
    fb = square(t, [fb_first], 1e-9)
    tank = np.sin(2 * np.pi * f_vco * (t - release_edge))
    error, found = first_error(t, ref, ref_pfd, fb, start, tank, 0.6)
    assert found == pytest.approx(f_vco, rel=2e-5)
    assert error == pytest.approx(12e-12, abs=0.5e-12)
    with pytest.raises(MeasureError):
        first_error(t, ref, ref_pfd, fb, np.zeros_like(t), tank, 0.6)


def count_run(periods, width=500e-12):
    """A start edge at 2 ns, a tank at 9.92 GHz from it and the first fb edge the given
    number of VCO periods later, high for width."""
    t = np.arange(0, 8e-9, 1e-12)
    period = 1 / 9.92e9
    release = 2e-9
    start = square(t, [release - 10e-12], 10e-9)
    tank = np.sin(2 * np.pi * (t - release) / period) * (t > release)
    fb = square(t, [release + periods * period - 10e-12], width)
    return t, start, fb, tank


def test_restart_count_reads_whole_periods_from_start():
    # the two first edges of the ss process at -40 and 125 C, one period apart
    assert blocks.restart_count(*count_run(22.97), 0.6) == 23
    assert blocks.restart_count(*count_run(21.75), 0.6) == 22
    assert blocks.restart_count(*count_run(11.2), 0.6) == 11
    # a pulse of 3.5 periods ends on a different count, so the rising edge is the one read
    t, start, fb, tank = count_run(20.0, 3.5 / 9.92e9)
    assert blocks.restart_count(t, start, fb, tank, 0.6) == 20


def test_restart_count_fails_without_a_release_an_fb_edge_or_a_tank():
    t, start, fb, tank = count_run(22.0)
    with pytest.raises(MeasureError):
        blocks.restart_count(t, np.zeros_like(t), fb, tank, 0.6)
    with pytest.raises(MeasureError):
        blocks.restart_count(t, start, np.zeros_like(t), tank, 0.6)
    with pytest.raises(MeasureError):
        blocks.restart_count(t, start, fb, np.zeros_like(t), 0.6)


def test_count_spread_takes_largest_less_smallest():
    assert blocks.count_spread({-40: 23, 27: 23, 125: 22}) == 1
    assert blocks.count_spread({-40: 22, 27: 24, 125: 23}) == 2
    assert blocks.count_spread({-40: 23, 27: 23, 125: 23, 85: 30}) == 0
    with pytest.raises(MeasureError):
        blocks.count_spread({-40: 23, 125: 22})
    with pytest.raises(MeasureError):
        blocks.count_spread({-40: 23, 27: 22.6, 125: 22})
    with pytest.raises(MeasureError):
        blocks.count_spread({-40: 23, 27: 0, 125: 22})


def slipped_run(slip, ppm, error, enable_cycle):
    """Release on reference edge 2, first fb edge 1.1 ns early on edge 3, slip cycles at 30
    VCO periods and then 31, the VCO ppm fast; the compared fb edge lands error from its
    reference edge as with the VCO at 31 x f_ref, and pfd_en rises before edge enable_cycle."""
    step = 1e-12
    cycles = slip + 8
    t = np.arange(0, 1e-9 + T_REF * (cycles + 1), step)
    reference = 1e-9 + T_REF * np.arange(cycles)
    ideal = T_REF / 31
    period = ideal / (1 + ppm * 1e-6)
    counts = np.array([30] * slip + [31] * (cycles - slip))
    first_edge = reference[3] + 0.3e-9 - 1.1e-9
    ideal_edges = first_edge + ideal * np.concatenate([[0], np.cumsum(counts)])
    # the compared edge is the first fb edge that leads its reference edge by less than half a period
    fb_edges = first_edge + period * np.concatenate([[0], np.cumsum(counts)]) + 31 * (period - ideal)
    fb_edges = fb_edges + error - (ideal_edges[slip + 1] - reference[slip + 4] - 0.3e-9)
    tank = np.sin(2 * np.pi * (t - fb_edges[0]) / period)
    ref_pfd = square(t, reference + 0.3e-9, T_REF / 2)
    fb = square(t, fb_edges[fb_edges < t[-1] - 2e-9], 1e-9)
    pfd_en = (t > reference[enable_cycle] - T_REF / 2).astype(float) * 1.2
    return t, ref_pfd, fb, pfd_en, tank


def test_compared_error_reads_the_slipped_edge_and_the_slips():
    # 1.1 ns early less 11 slips of 100.8 ps leaves the edge 8.9 ps late, far from any wrap
    for slip, ppm in ((11, 0.0), (11, 200.0), (11, -200.0), (12, 200.0)):
        t, ref_pfd, fb, pfd_en, tank = slipped_run(slip, ppm, 8.9e-12, slip + 4)
        error, found = blocks.compared_error(t, ref_pfd, fb, pfd_en, tank, 0.6)
        assert found == slip
        assert error == pytest.approx(8.9e-12, abs=0.3e-12)


def test_compared_error_fails_without_an_enable_or_a_nearby_fb_edge():
    t, ref_pfd, fb, pfd_en, tank = slipped_run(11, 0.0, 8.9e-12, 15)
    with pytest.raises(MeasureError):
        blocks.compared_error(t, ref_pfd, fb, np.zeros_like(t), tank, 0.6)
    with pytest.raises(MeasureError):
        blocks.compared_error(t, ref_pfd, np.zeros_like(t), pfd_en, tank, 0.6)


def test_ran_at_reads_the_temperature_of_the_log():
    log = "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
    ran_at(log, -40)
    with pytest.raises(MeasureError):
        ran_at(log, 125)
    with pytest.raises(MeasureError):
        ran_at("no analysis line\n", -40)


def test_trimmed_latency_needs_both_ends():
    params = Params()
    figures = {"latency_m40_ps": -800.0, "latency_125_ps": -1000.0, "latency_missing": {}}
    cold, hot = trimmed_latency(params, figures)
    # measured at trim 16, and each trim step adds delay, so trim 0 comes earlier
    assert cold == pytest.approx(-800e-12 - 16 * params.trim_step)
    assert hot - cold == pytest.approx(-200e-12)
    with pytest.raises(MeasureError):
        trimmed_latency(params, {"latency_125_ps": -1000.0, "latency_missing": {-40: "no operating point"}})


# ------------------------------------------------------------------------------
# Phase flag margins
# ------------------------------------------------------------------------------

class _Done:
    def __init__(self, value):
        self.value = value

    def result(self):
        return self.value


def test_flag_margins_sit_half_a_step_below_the_least_flagged_error():
    margins = blocks.flag_margins(_Done({"lead": 20e-12, "lag": 40e-12}))
    assert margins["wide_lead"] == pytest.approx(17.5e-12, abs=1e-16)
    assert margins["wide_lag"] == pytest.approx(37.5e-12, abs=1e-16)
    swapped = blocks.flag_margins(_Done({"lead": 40e-12, "lag": 20e-12}))
    assert swapped["wide_lead"] == pytest.approx(37.5e-12, abs=1e-16)
    assert swapped["wide_lag"] == pytest.approx(17.5e-12, abs=1e-16)


def test_flag_margins_keep_the_plan_without_decks_and_refuse_garbled_thresholds():
    assert blocks.flag_margins(None) == {}
    for garbled in ({"lead": 20e-12}, {"lead": 20e-12, "lag": 1e-12}, {"up": 20e-12, "lag": 30e-12}):
        with pytest.raises(MeasureError):
            blocks.flag_margins(_Done(garbled))


# ------------------------------------------------------------------------------
# Trim table
# ------------------------------------------------------------------------------

def test_trim_table_reads_delays_from_code_0():
    found = {0: -1100e-12, 8: -1050e-12, 16: -1003e-12, 24: -969e-12, 31: -940e-12}
    delays = blocks.trim_table(found)
    assert delays == pytest.approx([0, 50e-12, 97e-12, 131e-12, 160e-12], abs=1e-15)
    params = Params(trim_codes=list(blocks.TRIM_TABLE), trim_delays=delays).check()
    assert params.trim_delay(20) == pytest.approx(114e-12, abs=1e-15)
    assert params.trim_delay(31) == pytest.approx(160e-12, abs=1e-15)
    assert Params(trim_step=6e-12).trim_delay(20) == pytest.approx(120e-12)


def test_trim_table_fails_on_a_falling_missing_or_huge_step():
    found = {0: -1100e-12, 8: -1050e-12, 16: -1003e-12, 24: -969e-12, 31: -940e-12}
    for changes in ({24: -1010e-12}, {8: -900e-12}, {31: np.nan}):
        with pytest.raises(MeasureError):
            blocks.trim_table(found | changes)
    with pytest.raises(MeasureError):
        blocks.trim_table({code: value for code, value in found.items() if code != 8})
    with pytest.raises(ModelError):
        Params(trim_codes=[0, 16, 31], trim_delays=[0, 97e-12, 90e-12]).check()
    with pytest.raises(ModelError):
        Params(trim_codes=[0, 16], trim_delays=[0, 97e-12]).check()


# ------------------------------------------------------------------------------
# Printed figures of the whole measurement
# ------------------------------------------------------------------------------

INDUCTANCE, FIXED = 0.5e-9, 450e-15
UNITS = np.array([6.0, 12.3, 24.5, 49.0, 98.0]) * 1e-15


def bank(code):
    capacitance = FIXED + sum(UNITS[k] for k in range(5) if code >> k & 1)
    return float(1 / (2 * np.pi * np.sqrt(INDUCTANCE * capacitance)))


class MeasuredCorner(FakeCorner):
    name = "tt"
    temp = 27.0


LOCK = {"lock": 9.4e-12, "integral_slope": 1.9e17, "trst": 150e-12, "vp_area": 5.5, "tau_p": 3.5e-9,
        "vp_area_lock": 0.1e-12, "pump_delay": 0.42e-9, "vref": 0.6, "spread": 0.4e-12}


def stub_decks(monkeypatch, bands=bank):
    """Every deck of measure() replaced by a known answer: an LC bank, flat pumps, and
    trim delays of 6 ps a code, a first count of 20 periods at every temperature, and a wake course."""
    monkeypatch.setattr(blocks.pump, "band_frequency", lambda corner, code: bands(code))
    grid = [0.0, 0.6, 1.2]
    monkeypatch.setattr(blocks, "pump_table", lambda corner: (grid, [300e-6] * 3, [301e-6] * 3))
    monkeypatch.setattr(blocks, "hold_leakage", lambda corner: {0.44: 10e-12, 0.60: 20e-12, 0.76: -30e-12})
    monkeypatch.setattr(blocks, "hold_steps", lambda corner: (0.3e-3, -0.1e-3))
    monkeypatch.setattr(blocks, "channel_gains",
                        lambda corner, code: (280e6 * (1 + code / 100), 500e6 * (1 + code / 50)))
    def latency(corner, band, vi, temperature, trim=blocks.TRIM, course=False):
        found = (-1100e-12 + 6e-12 * trim - 0.5e-12 * temperature, 9.92e9, 20)
        return found + (([1e-9, 20e-9], [300e-6, 100e-6], 0.3e-9),) if course else found

    monkeypatch.setattr(blocks, "restart_latency", latency)
    monkeypatch.setattr(blocks, "drift_tail", lambda corner, band, vi: ([1e-9, 100e-9, 600e-9], [400e-6, 50e-6, 0.0]))
    monkeypatch.setattr(blocks.flag, "measured_thresholds", lambda corner, steps: {"lead": 20e-12, "lag": 30e-12})


def test_printed_band_figures_are_the_band_decks(tmp_path, monkeypatch, capsys):
    from model.bench import show
    stub_decks(monkeypatch)
    _, figures = blocks.measure(MeasuredCorner(tmp_path), workers=1, lock=LOCK)
    show(figures)
    printed = dict(re.findall(r"(?m)^(band_\d\d_ghz) = (\S+)$", capsys.readouterr().out))
    assert printed == {f"band_{code:02d}_ghz": f"{bank(code) / 1e9:.4f}" for code in blocks.BANDS}
    assert float(printed["band_00_ghz"]) == pytest.approx(10.610, abs=1e-3)
    assert float(printed["band_31_ghz"]) == pytest.approx(8.898, abs=1e-3)
    # the trim table's own figures stay beside them
    assert figures["trim_delay_24_ps"] == pytest.approx(144.0)


def test_measure_fails_on_a_band_deck_without_a_frequency(tmp_path, monkeypatch):
    stub_decks(monkeypatch, bands=lambda code: np.nan if code == 4 else bank(code))
    with pytest.raises(MeasureError):
        blocks.measure(MeasuredCorner(tmp_path), workers=1, lock=LOCK)
# VCO frequency after a release
# ------------------------------------------------------------------------------

def woken_tank(ppm=-300.0, tau=4e-9, stop=42e-9, ramp=0.0, release=7.75e-9):
    """Reference, start and tank of a deck released at release, 0.5 ns after reference edge 2
    by default: the VCO ppm off at the release and settling with tau, plus ramp ppm/ns."""
    t = np.arange(0, stop, 1e-12)
    reference = 1e-9 + T_REF * np.arange(5)
    f_vco = 31 * 320e6
    after = np.clip(t - release, 0, None)
    cycles = f_vco * (after + ppm * 1e-6 * tau * (1 - np.exp(-after / tau)) + ramp * 1e-6 / 2e-9 * after ** 2)
    tank = np.where(t > release, np.sin(2 * np.pi * cycles), 0.0)
    start = (t > release).astype(float) * 1.2
    return t, square(t, reference, T_REF / 2), start, tank


def settling(ppm, tau, elapsed):
    """Relative offset of woken_tank's VCO at elapsed after its release."""
    return ppm * 1e-6 * np.exp(-np.asarray(elapsed) / tau)


def test_wake_course_reads_the_offset_from_the_last_window():
    t, ref, start, tank = woken_tank()
    times, offsets, delay = blocks.wake_course(t, ref, start, tank, 0.6)
    assert delay == pytest.approx(0.49e-9, abs=2e-12)
    assert times[0] == pytest.approx(0.5e-9 + 1e-9 + T_REF / 2, abs=0.06e-9)
    assert np.allclose(np.diff(times), T_REF, atol=0.01e-9)
    assert times[-1] <= 32e-9 and offsets[-1] == 0.0
    last = settling(-300, 4e-9, times[-1] - delay)
    for elapsed, offset in zip(times, offsets):
        expected = settling(-300, 4e-9, elapsed - delay) - last
        assert offset == pytest.approx(expected, abs=1e-6 + 0.03 * abs(expected))
    assert offsets[0] < -100e-6
    _, upward, _ = blocks.wake_course(*woken_tank(ppm=150.0), 0.6)
    assert upward[0] == pytest.approx(-offsets[0] / 2, rel=0.03)


def test_wake_course_fails_short_or_garbled():
    t, ref, start, tank = woken_tank()
    short = t < 36e-9
    with pytest.raises(MeasureError):
        blocks.wake_course(t[short], ref[short], start[short], tank[short], 0.6)
    with pytest.raises(MeasureError):
        blocks.wake_course(t, ref, np.zeros_like(t), tank, 0.6)
    garbled = tank.copy()
    garbled[30000] = np.nan
    with pytest.raises(MeasureError):
        blocks.wake_course(t, ref, start, garbled, 0.6)


def test_tail_course_needs_a_settled_end():
    t, _, start, tank = woken_tank(ppm=200.0, tau=5e-9, stop=80e-9, release=0.2e-9)
    times, offsets = blocks.tail_course(t, start, tank, 0.6)
    assert times[0] == pytest.approx(1e-9 + T_REF / 2, abs=0.06e-9)
    assert offsets[-1] == 0.0
    for elapsed, offset in zip(times, offsets):
        assert offset == pytest.approx(settling(200, 5e-9, elapsed), abs=1e-6 + 0.03 * settling(200, 5e-9, elapsed))
    drifting, _, start, tank = woken_tank(ramp=-2.0, stop=80e-9, release=0.2e-9)
    with pytest.raises(MeasureError):
        blocks.tail_course(drifting, start, tank, 0.6)
    with pytest.raises(MeasureError):
        blocks.tail_course(t, np.zeros_like(t), tank, 0.6)


def test_joined_course_carries_the_latency_deck_onto_the_tail():
    early = ([3e-9, 6e-9, 30e-9], [50e-6, 20e-6, 0.0], 0.5e-9)
    tail = ([1e-9, 10e-9, 29.5e-9, 100e-9, 300e-9], [300e-6, 100e-6, 40e-6, 10e-6, 0.0])
    times, offsets = blocks.joined_course(early, tail)
    assert times == pytest.approx([3e-9, 6e-9, 30e-9, 100.5e-9, 300.5e-9])
    assert offsets == pytest.approx([90e-6, 60e-6, 40e-6, 10e-6, 0.0])
    falling = blocks.joined_course(early, (tail[0], [-value for value in tail[1]]))[1]
    assert falling == pytest.approx([10e-6, -20e-6, -40e-6, -10e-6, 0.0])
    with pytest.raises(MeasureError):
        blocks.joined_course(early, (tail[0][:2], tail[1][:2]))
    with pytest.raises(MeasureError):
        blocks.joined_course(early, (tail[0], tail[1][:-1]))
    params = Params(drift_times=times, drift_offsets=offsets).check()
    assert params.drift(1e-6) == 0.0 and params.drift(18e-9) == pytest.approx(50e-6)


def test_latency_deck_runs_past_the_course():
    corner = type("Corner", (), {"vdd": 1.2, "vcc": 2.5})()
    found = re.search(r"tran 1p (\S+) 0", blocks.latency_deck(corner, "course", 12, 0.6, 27, after=blocks.COURSE_AFTER))
    releasing = 1e-9 + T_REF * blocks.RELEASE_EDGE + blocks.EDGE
    assert float(found.group(1)) >= releasing + blocks.COURSE_AFTER + 0.4e-9
    short = re.search(r"tran 1p (\S+) 0", blocks.latency_deck(corner, "short", 12, 0.6, 27))
    assert float(short.group(1)) == pytest.approx(blocks.latency_stop())
