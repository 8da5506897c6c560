# ------------------------------------------------------------------------------
# test_arbiter.py    arbiter bench measurement and stimulus
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches.arbiter import (T_REF, balance_root, decision, decision_point, feedback_pwl, first_comparison,
                             latch_balance, sense_errors)
from benches.measure import MeasureError


# ------------------------------------------------------------------------------
# First comparison
# ------------------------------------------------------------------------------

def test_first_comparison_takes_the_edges_after_the_enable():
    ref_pfd = 4.6e-9 + T_REF * np.arange(4)
    enable = 12.1e-9
    lead = first_comparison(ref_pfd, [ref_pfd[3] - 20e-12, ref_pfd[3] - 20e-12 + T_REF], enable)
    assert lead == pytest.approx((ref_pfd[3], ref_pfd[3] - 20e-12))
    lag = first_comparison(ref_pfd, [ref_pfd[3] + 20e-12], enable)
    assert lag[1] - lag[0] == pytest.approx(20e-12)


def test_first_comparison_refuses_missing_or_distant_edges():
    ref_pfd = 4.6e-9 + T_REF * np.arange(4)
    with pytest.raises(MeasureError):
        first_comparison(ref_pfd, [], 12.1e-9)
    with pytest.raises(MeasureError):
        first_comparison(ref_pfd, [ref_pfd[3] + 0.6 * T_REF], 12.1e-9)
    with pytest.raises(MeasureError):
        first_comparison(ref_pfd, [np.nan], 12.1e-9)
    with pytest.raises(MeasureError):
        first_comparison(ref_pfd[:2], [ref_pfd[1]], 12.1e-9)


# ------------------------------------------------------------------------------
# Decision
# ------------------------------------------------------------------------------

def test_decision_reads_a_settled_level():
    t = np.linspace(0, 4e-9, 401)
    rising = np.where(t > 1e-9, 1.2, 0.0)
    assert decision(t, rising, 2e-9, 1e-9, 1.2) == 1
    assert decision(t, 1.2 - rising, 2e-9, 1e-9, 1.2) == 0


def test_decision_refuses_an_unsettled_or_garbled_early():
    t = np.linspace(0, 4e-9, 401)
    with pytest.raises(MeasureError):
        decision(t, np.full_like(t, 0.6), 2e-9, 1e-9, 1.2)
    with pytest.raises(MeasureError):
        decision(t, np.where(t > 2.5e-9, 1.2, 0.0), 2e-9, 1e-9, 1.2)
    with pytest.raises(MeasureError):
        decision(t, t[:-1], 2e-9, 1e-9, 1.2)
    with pytest.raises(MeasureError):
        decision(t, np.ones_like(t), 5e-9, 1e-9, 1.2)


# ------------------------------------------------------------------------------
# Sense count
# ------------------------------------------------------------------------------

def test_sense_errors_counts_against_fb_leading_the_point():
    right = {"lead": (-20e-12, 1), "lag": (20e-12, 0)}
    assert sense_errors(right, 0.0) == 0
    assert sense_errors({"lead": (-20e-12, 0), "lag": (20e-12, 0)}, 0.0) == 1
    assert sense_errors({"lag": (20e-12, 0), "lead": (-20e-12, 0)}, 0.0) == 1
    assert sense_errors({"lead": (-20e-12, 0), "lag": (20e-12, 1)}, 0.0) == 2
    # about a point at +25 ps an fb edge 5 ps after ref_pfd still led
    assert sense_errors({"lead": (5e-12, 1), "lag": (45e-12, 0)}, 25e-12) == 0
    assert sense_errors({"lead": (5e-12, 0), "lag": (45e-12, 0)}, 25e-12) == 1
    # and about a point at -25 ps an edge 5 ps before ref_pfd lagged
    assert sense_errors({"lead": (-45e-12, 1), "lag": (-5e-12, 0)}, -25e-12) == 0
    assert sense_errors({"lead": (-45e-12, 1), "lag": (-5e-12, 1)}, -25e-12) == 1


def test_sense_errors_leaves_cases_near_the_point_out():
    assert sense_errors({"lead": (-20e-12, 1), "near": (5e-12, 1)}, 0.0) == 0
    assert sense_errors({"lead": (-19.99999e-12, 0)}, 0.0) == 1
    assert sense_errors({"lead": (-8.5e-12, 0), "lag": (29.96e-12, 1)}, 10e-12) == 2
    assert sense_errors({"lag": (27.5e-12, 1), "lead": (5e-12, 0)}, 10e-12) == 0


def test_sense_errors_refuses_empty_or_garbled_cases():
    with pytest.raises(MeasureError):
        sense_errors({}, 0.0)
    with pytest.raises(MeasureError):
        sense_errors({"lead": (-20e-12, 0.5)}, 0.0)
    with pytest.raises(MeasureError):
        sense_errors({"lead": (np.nan, 1)}, 0.0)
    with pytest.raises(MeasureError):
        sense_errors({"lead": (10e-12, 1)}, 10e-12)
    with pytest.raises(MeasureError):
        sense_errors({"lead": (-20e-12, 1)}, np.nan)


# ------------------------------------------------------------------------------
# Decision point
# ------------------------------------------------------------------------------

def test_latch_balance_is_the_difference_of_the_two_paths():
    # ref_pfd at 10 ns, fb 5 ps later; up's latch 300 ps after ref_pfd, dn's 290 ps after fb
    assert latch_balance(5e-12, 10.3e-9, 10.295e-9) == pytest.approx(10e-12, abs=1e-16)
    # dn's path the slower by 10 ps puts the point 10 ps before ref_pfd
    assert latch_balance(5e-12, 10.3e-9, 10.315e-9) == pytest.approx(-10e-12, abs=1e-16)
    # the same paths seen from a case placed elsewhere give the same point
    assert latch_balance(-15e-12, 10.3e-9, 10.275e-9) == pytest.approx(10e-12, abs=1e-16)


def test_latch_balance_refuses_a_missing_time():
    with pytest.raises(MeasureError):
        latch_balance(5e-12, np.nan, 10.295e-9)
    with pytest.raises(MeasureError):
        latch_balance(np.inf, 10.3e-9, 10.295e-9)


def test_balance_root_finds_where_the_balance_meets_the_offset():
    # a balance of 10 ps at 10 ps that falls 0.2 ps a ps of offset
    def balance(offset):
        return 10e-12 - 0.2 * (offset - 10e-12)

    for first, second in ((23e-12, 25e-12), (25e-12, 23e-12), (-3e-12, 1e-12)):
        assert balance_root([(first, balance(first)), (second, balance(second))]) == pytest.approx(10e-12, abs=1e-16)
    # a point at -6 ps is found from either side
    cases = [(offset, -6e-12 - 0.1 * (offset + 6e-12)) for offset in (2e-12, 4e-12)]
    assert balance_root(cases) == pytest.approx(-6e-12, abs=1e-16)


def test_balance_root_refuses_a_flat_or_garbled_line():
    with pytest.raises(MeasureError):
        balance_root([(1e-12, 1e-12), (3e-12, 3e-12)])
    with pytest.raises(MeasureError):
        balance_root([(1e-12, 5e-12), (1e-12, 6e-12)])
    with pytest.raises(MeasureError):
        balance_root([(1e-12, np.nan), (3e-12, 6e-12)])
    with pytest.raises(MeasureError):
        balance_root([(1e-12, 5e-12)])


def test_decision_point_is_the_middle_of_the_change():
    assert decision_point([(-1e-12, 1), (1e-12, 0)]) == pytest.approx((0.0, 1e-12))
    assert decision_point([(11e-12, 0), (9e-12, 1)]) == pytest.approx((10e-12, 1e-12))
    # the sense is not assumed: a swapped arbiter changes at the same place
    assert decision_point([(9e-12, 0), (11e-12, 1)]) == pytest.approx((10e-12, 1e-12))
    # the nearest pair that differs sets it
    assert decision_point([(-3e-12, 1), (0.5e-12, 1), (2e-12, 0)]) == pytest.approx((1.25e-12, 0.75e-12))


def test_decision_point_refuses_no_change_or_a_garbled_set():
    with pytest.raises(MeasureError):
        decision_point([(-1e-12, 1), (1e-12, 1)])
    with pytest.raises(MeasureError):
        decision_point([(-1e-12, 1), (0.0, 0), (1e-12, 1)])
    with pytest.raises(MeasureError):
        decision_point([(1e-12, 0)])
    with pytest.raises(MeasureError):
        decision_point([(-1e-12, 1), (1e-12, 0.5)])
    with pytest.raises(MeasureError):
        decision_point([(np.nan, 1), (1e-12, 0)])


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_feedback_crosses_midway_at_the_placed_edge():
    points = np.array(feedback_pwl(14e-9, 2.45, 2.05).split(), dtype=float).reshape(-1, 2)
    t, v = points[:, 0], points[:, 1]
    assert np.all(np.diff(t) >= 0)
    rising = np.flatnonzero((v[:-1] < 2.25) & (v[1:] > 2.25))
    crossing = t[rising[0]] + (2.25 - v[rising[0]]) / (v[rising[0] + 1] - v[rising[0]]) * (t[rising[0] + 1] - t[rising[0]])
    assert crossing == pytest.approx(14e-9, abs=0.1e-12)
    assert v[0] == 2.05 and t[rising[1]] - t[rising[0]] == pytest.approx(T_REF)
