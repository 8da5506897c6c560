# ------------------------------------------------------------------------------
# test_logic_cases.py    control-order checks of the logic cases
# ------------------------------------------------------------------------------

import numpy as np

from logic.cases import check_flag_test, check_order, transition, wide_twice
from logic.loop import RATIO, STATES
from model.zloop import Params


class Record:
    def __init__(self, **trace):
        self.trace = {name: np.asarray(values) for name, values in trace.items()}
        self.checks = []

    def arrays(self):
        return self.trace

    def check(self, name, passed, detail=""):
        self.checks.append((name, bool(passed), detail))
        return bool(passed)


def steps(rise_at, length=40):
    return [int(k >= rise_at) for k in range(length)]


def test_transition_finds_the_first_change_after_a_time():
    t = np.arange(40) * 1e-9
    trace = {"t": t, "hold": np.array(steps(5)[:20] + [0] * 5 + [1] * 15)}
    assert transition(trace, "hold", 1, 0.0) == 5
    assert transition(trace, "hold", 0, 0.0) == 20
    assert transition(trace, "hold", 1, 6e-9) == 25
    assert transition(trace, "hold", 1, 30e-9) is None


def test_order_passes_at_the_set_spacing_only():
    t = np.arange(40) * 1e-9
    good = Record(t=t, en_cp=steps(4), hold=1 - np.array(steps(4 + RATIO)), restart_req=steps(4 + 2 * RATIO))
    order = (("en_cp", 1, 0), ("hold", 0, 1), ("restart_req", 1, 2))
    assert check_order(good, "wake", 0.0, order)

    # the request on the same edge as the pumps, as before the fix
    same = Record(t=t, en_cp=steps(4), hold=1 - np.array(steps(4 + RATIO)), restart_req=steps(4))
    assert not check_order(same, "wake", 0.0, order)

    # hold and pumps swapped
    swapped = Record(t=t, en_cp=steps(4 + RATIO), hold=1 - np.array(steps(4)), restart_req=steps(4 + 2 * RATIO))
    assert not check_order(swapped, "wake", 0.0, order)


def test_order_fails_when_a_control_never_changes():
    t = np.arange(40) * 1e-9
    record = Record(t=t, en_cp=steps(4), hold=np.ones(40, dtype=int), restart_req=steps(12))
    assert not check_order(record, "wake", 0.0, (("en_cp", 1, 0), ("hold", 0, 1), ("restart_req", 1, 2)))
    assert "never" in record.checks[-1][2]


def pulse(start, width, length=40):
    return [int(start <= k < start + width) for k in range(length)]


def test_flag_test_one_clk80_cycle_ahead_of_the_request():
    t = np.arange(40) * 1e-9
    wake = np.full(40, STATES.index("WAKE"))
    good = Record(t=t, state=wake, flag_test=pulse(4, RATIO))
    assert check_flag_test(good, "wake", 0.0, "WAKE", before=4 + 2 * RATIO)

    # two cycles, no test, or a test in another state
    assert not check_flag_test(Record(t=t, state=wake, flag_test=pulse(4, 2 * RATIO)), "wake", 0.0, "WAKE")
    assert not check_flag_test(Record(t=t, state=wake, flag_test=pulse(4, 0)), "wake", 0.0, "WAKE")
    acquire = np.full(40, STATES.index("ACQUIRE"))
    assert not check_flag_test(Record(t=t, state=acquire, flag_test=pulse(4, RATIO)), "wake", 0.0, "WAKE")

    # a test after the request, or before the time asked about
    assert not check_flag_test(good, "wake", 0.0, "WAKE", before=4 + RATIO - 1)
    assert not check_flag_test(good, "wake", 10e-9, "WAKE")


class Wake(Record):
    """A release whose first comparison comes at reference cycle 10, refreshed at cycle 40."""

    def __init__(self, wide):
        period = 1 / Params().f_ref
        super().__init__(t=np.arange(48) * period, wide=[int(k in wide) for k in range(48)])
        self.params = Params()
        self.first_compares = [(10 * period, 100e-12, True)]
        self.refresh = (40 * period, "refresh", 0, 0)


def test_wide_twice_needs_two_clk80_cycles_in_a_row():
    # the flag's flip-flop takes cycles 4m + 2 to 4m + 5 together
    assert wide_twice(Wake({13, 14}), Wake({13, 14}).refresh)
    assert not wide_twice(Wake({10, 11, 12, 13}), Wake({}).refresh)
    assert not wide_twice(Wake({13, 18}), Wake({}).refresh)
    assert wide_twice(Wake({10, 14}), Wake({}).refresh)


def test_wide_twice_only_between_the_first_comparison_and_the_refresh():
    # before the release's first comparison, and too close to the refresh for the synchroniser
    assert not wide_twice(Wake({8, 10}), Wake({}).refresh)
    assert not wide_twice(Wake({29, 30}), Wake({}).refresh)
    assert wide_twice(Wake({25, 26}), Wake({}).refresh)
