# ------------------------------------------------------------------------------
# test_loop_release.py    release edge check of the loop bench
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches import loop
from benches.measure import MeasureError

RISING = loop.T_FIRST_EDGE + loop.T_REF * np.arange(loop.RELEASE_EDGE + 1)


def step_at(when, t):
    return np.where(t >= when, 1.2, 0.0)


def test_release_just_after_the_last_reference_edge_is_taken():
    t = np.arange(0, 12e-9, 1e-12)
    release = loop.released_at("case", t, step_at(RISING[-1] + 0.4e-9, t), RISING, 0.6)
    assert release[0] == pytest.approx(RISING[-1] + 0.4e-9, abs=2e-12)


def test_release_a_whole_half_period_late_fails():
    t = np.arange(0, 12e-9, 1e-12)
    with pytest.raises(MeasureError):
        loop.released_at("case", t, step_at(RISING[-1] + 0.6 * loop.T_REF, t), RISING, 0.6)


def test_release_before_the_last_reference_edge_fails():
    t = np.arange(0, 12e-9, 1e-12)
    with pytest.raises(MeasureError):
        loop.released_at("case", t, step_at(RISING[-2] + 0.1e-9, t), RISING, 0.6)


def test_no_release_fails():
    t = np.arange(0, 12e-9, 1e-12)
    with pytest.raises(MeasureError):
        loop.released_at("case", t, np.zeros_like(t), RISING, 0.6)
