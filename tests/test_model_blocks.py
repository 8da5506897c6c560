# ------------------------------------------------------------------------------
# test_model_blocks.py    block measurements of the model bench
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches.measure import MeasureError
from model.blocks import (T_REF, exponential_fit, first_error, impulse_time, latency_deck, lc_table,
                          overlap_width, paired_offsets, ran_at, trimmed_latency)
from model.zloop import Params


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


class DeckCorner:
    vdd, vcc = 1.2, 2.5


def test_latency_deck_sets_the_offset_bits_through_the_mode_path():
    for offset, (m0, m1) in ((0, (0, 0)), (1, (1.2, 0)), (2, (0, 1.2)), (3, (1.2, 1.2))):
        lines = latency_deck(DeckCorner(), "latency", 12, 0.6, 27, offset).splitlines()
        assert f"vm0 m0 0 {m0}" in lines and f"vm1 m1 0 {m1}" in lines
        assert "xmod fb div_rst vdd m0 m1 p0 p1 p2 vdd 0 mod_offset" in lines
        assert any(line.startswith("xdiv clk_p clk_n p0 p1 p2 vdd div_rst vcc ") for line in lines)
    assert "vm0 m0 0 0" in latency_deck(DeckCorner(), "latency", 12, 0.6, 27).splitlines()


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
