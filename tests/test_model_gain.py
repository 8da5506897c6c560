# ------------------------------------------------------------------------------
# test_model_gain.py    loop gain against analytic loops
# ------------------------------------------------------------------------------

from dataclasses import replace

import numpy as np
import pytest

from model.gain import GainError, bandwidth_hz, closed_loop, integral_zero_hz, open_loop, phase_margin_deg
from model.zloop import Params

F_REF = 320e6


def proportional_only(**changes):
    """Integral path off, vp decay and pump delay negligible, gains equal in every band."""
    params = replace(Params(), kvi=1e-3, tau_p=1e-15, pump_delay=0.0, band_span_hz=[0.2e9] * 32, kvp_exponent=0.0)
    return replace(params, **changes)


def test_proportional_loop_crosses_at_kvp_area_over_two_pi_n():
    params = proportional_only(kvp=100e6, vp_area=2.0)
    expected = 100e6 * 2.0 / (2 * np.pi * 31)                    # 1.03 MHz
    assert bandwidth_hz(params) == pytest.approx(expected, rel=0.01)
    assert bandwidth_hz(params, ratio=30) == pytest.approx(expected * 31 / 30, rel=0.01)
    # a first-order loop has 90 degrees, less half a sample of delay
    lag = 360 * expected / F_REF / 2
    assert phase_margin_deg(params) == pytest.approx(90 - lag, abs=0.2)


def test_pump_delay_costs_its_phase():
    # integral path alone: an impulse that ramps the phase td after the edge
    params = replace(Params(), kvp=1e-3, pump_delay=0.0)
    frequency = np.array([1e6, 3e6])
    for delay in (1e-9, 2e-9):
        lag = np.angle(open_loop(params, frequency) / open_loop(replace(params, pump_delay=delay), frequency))
        assert np.degrees(lag) == pytest.approx(360 * frequency * delay, rel=0.01)


def test_slow_frequencies_match_the_continuous_loop():
    params = replace(Params(), pump_delay=0.0)
    frequency = np.array([20e3, 50e3])
    kvi, kvp = params.gains(params.channel_band(31))
    up, down = params.ii(params.vi_centre)
    s = 2j * np.pi * frequency
    continuous = (kvi * (up + down) / 2 / params.ci / s + kvp * params.vp_area / (1 + s * params.tau_p)) / (31 * s)
    assert np.allclose(open_loop(params, frequency), continuous, rtol=0.01)


def test_integral_zero_formula():
    params = Params()
    kvi, kvp = params.gains(params.channel_band(31))
    up, down = params.ii(params.vi_centre)
    expected = kvi * (up + down) / 2 / (2 * np.pi * kvp * params.vp_area * params.ci)
    assert integral_zero_hz(params) == pytest.approx(expected, rel=1e-9)
    doubled = replace(params, ci=2 * params.ci)
    assert integral_zero_hz(doubled) == pytest.approx(expected / 2, rel=1e-9)


def test_design_centre_sits_inside_the_rows():
    params = Params()
    assert 3e6 < bandwidth_hz(params) < 9e6
    assert 45 < phase_margin_deg(params) < 80


def test_closed_loop_is_n_at_dc_and_falls_beyond_the_bandwidth():
    params = Params()
    transfer = closed_loop(params, ratio=31)
    assert abs(transfer(1e3)) == pytest.approx(31, rel=1e-3)
    assert abs(transfer(100e6)) < 31 * 0.2
    assert abs(closed_loop(params, ratio=30)(1e3)) == pytest.approx(30, rel=1e-3)


def test_bad_inputs_fail():
    with pytest.raises(GainError):
        open_loop(Params(), [0.0])
    with pytest.raises(GainError):
        open_loop(Params(), [1e6], ratio=0)
    with pytest.raises(GainError):
        open_loop(replace(Params(), pump_delay=4e-9), [1e6])
    with pytest.raises(GainError):
        bandwidth_hz(replace(Params(), kvp=1e-3, kvi=1e-3))
