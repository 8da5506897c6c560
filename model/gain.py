# ------------------------------------------------------------------------------
# gain.py    open-loop gain, margin and closed-loop transfer
# ------------------------------------------------------------------------------

import numpy as np

from model.zloop import Params


class GainError(ValueError):
    pass


def _parts(params, ratio):
    """Integral and proportional gains a cycle, in fb seconds per second of error."""
    if ratio <= 0:
        raise GainError("the divide ratio must be positive")
    up, down = params.ii(params.vi_centre)
    kvi, kvp = params.gains(params.channel_band(ratio))
    period = 1 / params.f_ref
    integral = period / ratio * kvi * (up + down) / 2 / params.ci      # per second of elapsed time
    proportional = period / ratio * kvp * params.vp_area
    return period, integral, proportional


def open_loop(params: Params, frequency, ratio=31):
    """Open-loop gain of the sampled loop at the given offsets (Hz).

    Each comparison is a charge impulse pump_delay after the reference edge:
    the integral path ramps the VCO phase from then on, the proportional path
    adds the area of vp with its decay tau_p. The sum over later fb edges is
    taken in closed form, so sampling and delay are both in the result."""
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency <= 0):
        raise GainError("offsets must be positive")
    period, integral, proportional = _parts(params, ratio)
    delay, tau = params.pump_delay, params.tau_p
    if not 0 <= delay < period:
        raise GainError("the pump delay must lie within one reference period")
    z1 = np.exp(-2j * np.pi * frequency * period)
    step = z1 / (1 - z1)
    ramp = integral * (period * z1 / (1 - z1) ** 2 - delay * step)
    decay = np.exp(-period / tau)
    pulse = proportional * (step - np.exp(-(period - delay) / tau) * z1 / (1 - decay * z1))
    return ramp + pulse


def bandwidth_hz(params, ratio=31, low=1e4, high=None):
    """Unity-gain frequency of the open-loop gain."""
    high = params.f_ref / 2 if high is None else high
    grid = np.geomspace(low, high, 4000)
    magnitude = np.abs(open_loop(params, grid, ratio))
    below = np.flatnonzero(magnitude < 1)
    if magnitude[0] <= 1 or below.size == 0:
        raise GainError("the open-loop gain does not cross unity inside the grid")
    k = below[0]
    # log-log interpolation between the two grid points
    share = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    return float(np.exp(np.log(grid[k - 1]) + share * (np.log(grid[k]) - np.log(grid[k - 1]))))


def phase_margin_deg(params, ratio=31):
    crossing = bandwidth_hz(params, ratio)
    return float(180 + np.degrees(np.angle(open_loop(params, crossing, ratio))))


def integral_zero_hz(params, ratio=31):
    """Frequency at which the two paths give equal gain, before sampling."""
    _, integral, proportional = _parts(params, ratio)
    return float(integral / proportional / (2 * np.pi))


def closed_loop(params, ratio=31):
    """H(f) from reference phase to output phase, H(0) = ratio."""
    def transfer(frequency):
        gain = open_loop(params, frequency, ratio)
        return ratio * gain / (1 + gain)
    return transfer
