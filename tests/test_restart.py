# ------------------------------------------------------------------------------
# test_restart.py    restart bench measurement and stimulus
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from benches import restart, wake_order
from benches.measure import MeasureError
from benches.restart import (CLK80_DELAY, T_CLK80, T_REF, carried_state, change_over, comparisons, control_pwl,
                             drift, final_levels, frequency_drift, frequency_error_ppm, joined, label, placed,
                             pwl_since, reference_held, release_time, releasing_edge, restart_latency, settling_time,
                             slowest, spliced)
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


# ------------------------------------------------------------------------------
# Closed wake
# ------------------------------------------------------------------------------

def test_comparisons_pair_the_edges_after_the_enable():
    ref_pfd = 40e-9 + T_REF * np.arange(25)
    feedback = np.concatenate([[38e-9], ref_pfd - 1.0e-9 + 40e-12 * np.arange(25)])
    pairs = comparisons(ref_pfd, feedback, 38.5e-9, 21)
    assert pairs.shape == (21, 2)
    assert pairs[0, 1] - pairs[0, 0] == pytest.approx(-1.0e-9)
    assert pairs[19, 1] - pairs[19, 0] == pytest.approx(-1.0e-9 + 19 * 40e-12)
    late = comparisons(ref_pfd, ref_pfd + 0.3e-9, 39.5e-9, 21)
    assert late[0, 1] - late[0, 0] == pytest.approx(0.3e-9)
    slipped = comparisons(ref_pfd, ref_pfd - 1.8e-9, 38.0e-9, 21)
    assert slipped[0, 1] - slipped[0, 0] == pytest.approx(-1.8e-9)


def test_comparisons_refuse_short_distant_or_garbled_edges():
    ref_pfd = 40e-9 + T_REF * np.arange(25)
    with pytest.raises(MeasureError):
        comparisons(ref_pfd[:10], ref_pfd[:10], 39.5e-9, 21)
    with pytest.raises(MeasureError):
        comparisons(ref_pfd, ref_pfd + 1.1 * T_REF, 39.5e-9, 21)
    bad = ref_pfd.copy()
    bad[4] = np.nan
    with pytest.raises(MeasureError):
        comparisons(ref_pfd, bad, 39.5e-9, 21)


def test_change_over_reads_the_quiet_levels_around_the_comparisons():
    ref_pfd = 40e-9 + T_REF * np.arange(22)
    pairs = np.column_stack([ref_pfd, ref_pfd - 0.2e-9])
    t = np.linspace(30e-9, 110e-9, 80001)
    # 0.1 mV steps at each pulse and a spike inside every pulse that must not count
    v = 0.6 + 1e-4 * np.searchsorted(pairs[:, 1], t)
    v[np.any(np.abs(t[:, None] - pairs[:, 0] - 0.1e-9) < 0.1e-9, axis=1)] += 0.05
    assert change_over(t, v, pairs, 20) == pytest.approx(20e-4, rel=1e-6)
    assert change_over(t, 1.2 - v, pairs, 20) == pytest.approx(-20e-4, rel=1e-6)
    with pytest.raises(MeasureError):
        change_over(t, v, pairs[:20], 20)
    with pytest.raises(MeasureError):
        change_over(t, v, np.column_stack([ref_pfd, ref_pfd + 2.5e-9]), 20)


# ------------------------------------------------------------------------------
# Order from the logic
# ------------------------------------------------------------------------------

RUN = {"en_bias": 1, "en_vco": 1, "en_rf": 1, "en_cp": 1, "en_out": 1, "hold": 0, "precharge": 0, "req": 1}
ENTRY = ({**RUN}, {"en_bias": [], "en_vco": [(1, 0)], "en_rf": [(1, 0)], "en_cp": [(0, 0)], "en_out": [(1, 0)],
                   "hold": [(0, 1)], "precharge": [], "req": [(1, 0)]})
WAKE = (final_levels(*ENTRY), {"en_bias": [], "en_vco": [(0, 1)], "en_rf": [(0, 1)], "en_cp": [(2, 1)],
                               "en_out": [(0, 1)], "hold": [(2, 0)], "precharge": [], "req": [(2, 1)]})


def cycle_line(cycle, standby, locked, levels):
    names = {"en_rf": "en_div", "req": "restart_req"}
    words = " ".join(f"{names.get(pin, pin)} {level}" for pin, level in levels.items())
    return f"cycle {cycle} standby {standby} locked {locked} {words}"


def test_order_reads_entry_and_wake_from_the_cycles():
    sleeping = final_levels(*ENTRY)
    lines = [cycle_line(k, 0, 1, RUN) for k in range(3)]
    lines += [cycle_line(3, 1, 0, {**RUN, "en_cp": 0, "hold": 1}), cycle_line(4, 1, 0, sleeping)]
    lines += [cycle_line(k, 1, 0, sleeping) for k in range(5, 8)]
    lines += [cycle_line(8, 0, 0, {**sleeping, "en_vco": 1, "en_rf": 1, "en_out": 1}),
              cycle_line(9, 0, 0, {**sleeping, "en_vco": 1, "en_rf": 1, "en_out": 1})]
    lines += [cycle_line(k, 0, 0, RUN) for k in range(10, 24)]
    rows = wake_order.cycles("\n".join(["VCD info", *lines, "done"]))
    assert wake_order.order(rows, entering=True) == ENTRY
    assert wake_order.order(rows, entering=False) == WAKE
    assert wake_order.first_change(WAKE[1], "req", 1) == 2
    with pytest.raises(MeasureError):
        wake_order.first_change(WAKE[1], "precharge", 1)
    with pytest.raises(MeasureError):
        wake_order.order(rows[:12], entering=False)


def test_cycles_refuse_unknown_or_missing_levels():
    good = cycle_line(0, 0, 1, RUN)
    with pytest.raises(MeasureError):
        wake_order.cycles(good.replace("hold 0", "hold x"))
    with pytest.raises(MeasureError):
        wake_order.cycles(good.replace(" precharge 0", ""))
    with pytest.raises(MeasureError):
        wake_order.cycles("done")
    with pytest.raises(MeasureError):
        wake_order.cycles("\n".join([good, cycle_line(2, 0, 1, RUN)]))


def test_sequencer_order_from_icarus(tmp_path):
    rows = wake_order.cycles(wake_order.simulate(tmp_path))
    entry_levels, entry = wake_order.order(rows, entering=True)
    wake_levels, wake = wake_order.order(rows, entering=False)
    assert entry_levels["en_cp"] == 1 and wake_levels["hold"] == 1
    assert any(level == 1 for _, level in entry["hold"])
    assert any(level == 1 for _, level in wake["req"]) and any(level == 0 for _, level in wake["hold"])


# ------------------------------------------------------------------------------
# Placement of the order
# ------------------------------------------------------------------------------

def test_placed_puts_changes_on_the_clk80_grid():
    controls = placed(*WAKE, 1e-9)
    assert controls["req"] == (0, [(1e-9 + CLK80_DELAY + 2 * T_CLK80, 1)])
    assert controls["en_vco"] == (0, [(1e-9 + CLK80_DELAY, 1)])
    assert controls["precharge"] == (0, [])
    assert release_time(WAKE, 1e-9) == pytest.approx(1e-9 + 2 * T_CLK80 + 3 * T_REF)
    with pytest.raises(MeasureError):
        placed({"req": 0}, {"hold": []}, 0.0)


def test_joined_follows_a_wake_with_the_standby_entry():
    wake = placed(*WAKE, 1e-9)
    merged = joined(wake, *ENTRY, 60e-9)
    assert merged["hold"] == (1, [(1e-9 + CLK80_DELAY + 2 * T_CLK80, 0), (60e-9 + CLK80_DELAY, 1)])
    assert merged["en_vco"][1][-1] == (60e-9 + CLK80_DELAY + T_CLK80, 0)
    # a level the wake left differently is set a clk80 cycle before the entry edge
    different = joined({**wake, "precharge": (1, [])}, *ENTRY, 60e-9)
    assert different["precharge"] == (1, [(60e-9 + CLK80_DELAY - T_CLK80, 0)])
    with pytest.raises(MeasureError):
        joined({**wake, "extra": (0, [])}, *ENTRY, 60e-9)


def test_wake_deck_drives_each_control_from_one_source():
    class DeckCorner:
        vdd = 1.2

    controls = {name: (1, [(10e-9, 0)]) for name in ("en_bias", "en_rf", "en_vco", "en_out", "en_cp", "hold",
                                                     "precharge", "req")}
    text = restart.body(DeckCorner(), 12, controls, "0 0 1n 1.2", [], ["v(vi)"], 20e-9, 2e-12)
    names = [line.split()[0] for line in text.splitlines() if line[:1] in ("v", "r", "x")]
    assert len(names) == len(set(names))
    assert "ven_bias" in names and "vprecharge" in names and "vflag_test" in names


# ------------------------------------------------------------------------------
# Wake decks in two parts
# ------------------------------------------------------------------------------

def test_pwl_since_continues_a_ramp_where_it_is_cut():
    text = "0.000000e+00 0 1.000000e-09 0 1.050000e-09 1.2 3.000000e-09 1.2"
    points = [float(value) for value in pwl_since(text, 1.025e-9).split()]
    assert points[:2] == [0.0, pytest.approx(0.6)]
    assert points[2:] == [pytest.approx(0.025e-9), 1.2, pytest.approx(1.975e-9), 1.2]
    assert pwl_since(text, 0.0) == text


def test_pwl_since_after_the_last_point_holds_its_level():
    assert pwl_since("0 0 1e-9 1.2", 5e-9) == "0.000000e+00 1.2"


def test_pwl_since_refuses_odd_or_falling_points():
    with pytest.raises(MeasureError):
        pwl_since("0 0 1e-9", 0.5e-9)
    with pytest.raises(MeasureError):
        pwl_since("0 0 2e-9 1 1e-9 0", 0.5e-9)


def test_spliced_drops_the_repeated_point():
    first = {"t": np.array([0.0, 1.0, 2.0]), "vi": np.array([0.5, 0.6, 0.7])}
    second = {"t": np.array([2.0, 2.5, 3.0]), "vi": np.array([0.7, 0.75, 0.8])}
    joined_trace = spliced(first, second)
    assert list(joined_trace["t"]) == [0.0, 1.0, 2.0, 2.5, 3.0]
    assert list(joined_trace["vi"]) == [0.5, 0.6, 0.7, 0.75, 0.8]


def test_spliced_refuses_traces_that_do_not_follow():
    first = {"t": np.array([0.0, 1.0, 2.0]), "vi": np.zeros(3)}
    with pytest.raises(MeasureError):
        spliced(first, {"t": np.array([0.5, 1.0, 1.5]), "vi": np.zeros(3)})
    with pytest.raises(MeasureError):
        spliced(first, {"t": np.array([2.0, 3.0]), "vp": np.zeros(2)})


def test_wake_deck_runs_the_quiet_part_then_the_release_from_its_state(monkeypatch):
    class DeckCorner:
        name, vdd = "tt", 1.2

    calls = []

    def fake(corner, name, band, controls, reference, initial, probes, stop, t_max, options="", since=0.0):
        calls.append((name, initial, stop, t_max, since))
        t = np.linspace(since, stop, 5)
        return {"t": t, **{label(probe): np.zeros(5) for probe in probes}}, [f"after {name}"]

    monkeypatch.setattr(restart, "simulate", fake)
    trace, state, released, _ = restart.wake_deck(DeckCorner(), 12, ["start"], "wake2", WAKE)
    quiet, main = calls
    assert (quiet[0], quiet[1], quiet[3], quiet[4]) == ("wake2_quiet", ["start"], restart.T_MAX_QUIET, 0.0)
    assert (main[0], main[1], main[3]) == ("wake2", ["after wake2_quiet"], restart.T_MAX)
    since = main[4]
    assert since == quiet[2] and since / restart.T_MAX_QUIET == pytest.approx(round(since / restart.T_MAX_QUIET))
    assert restart.QUIET_UNTIL <= released - since < restart.QUIET_UNTIL + restart.T_MAX_QUIET
    assert trace["t"].size == 9 and trace["t"][-1] == main[2] and state == ["after wake2"]
