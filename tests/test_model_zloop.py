# ------------------------------------------------------------------------------
# test_model_zloop.py    sampled loop model against known answers
# ------------------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model.zloop import Controls, ModelError, Params, Synth

CASES = Path(__file__).parent / "cases"
F_REF = 320e6
T_REF = 1 / F_REF


def flat(params, up, down):
    return replace(params, ii_up=[up] * len(params.vi_grid), ii_dn=[down] * len(params.vi_grid))


def centred(params, band=12, ratio=31, offset_ppm=0.0, vi=0.6, drift=((), ())):
    """Params whose band runs at ratio x f_ref (1 + offset) at vi, by default without wake drift."""
    table = list(params.band_hz)
    kvi, _ = params.gains(band)
    table[band] = ratio * F_REF * (1 + offset_ppm * 1e-6) - kvi * (vi - params.vi_centre)
    return replace(params, band_hz=table, drift_times=list(drift[0]), drift_offsets=list(drift[1]))


def running(band=12, pumps=True, **changes):
    settings = dict(band=band, n0=1, trim=0, en_bias=True, en_vco=True, en_div=True, en_cp=pumps, restart_req=True)
    return Controls(**(settings | changes))


def errors(synth, controls, cycles):
    found = []
    for _ in range(cycles):
        cycle = synth.step(controls)
        if cycle.phase_error is not None:
            found.append(cycle.phase_error)
    return np.array(found)


# ------------------------------------------------------------------------------
# Open loop
# ------------------------------------------------------------------------------

def test_open_loop_phase_ramps_by_the_frequency_offset():
    params = replace(centred(Params(), offset_ppm=50.0), restart_latency=0.0)
    found = errors(Synth(params), running(pumps=False), 40)
    slope = np.polyfit(np.arange(found.size), found, 1)[0]
    # 50 ppm fast: each fb edge comes 50e-6 of a period earlier than the last
    assert slope == pytest.approx(-50e-6 * T_REF, rel=1e-3)
    slow = replace(centred(Params(), offset_ppm=-20.0), restart_latency=0.0)
    found = errors(Synth(slow), running(pumps=False), 40)
    assert np.polyfit(np.arange(found.size), found, 1)[0] == pytest.approx(20e-6 * T_REF, rel=1e-3)


def test_frequency_error_reads_ppm_with_its_sign():
    params = replace(centred(Params(), offset_ppm=30.0), restart_latency=0.0)
    synth = Synth(params)
    cycles = [synth.step(running(pumps=False)) for _ in range(10)]
    assert cycles[-1].freq_error_ppm == pytest.approx(30.0, abs=0.01)
    assert cycles[0].freq_error_ppm is None


def test_ratio_follows_n0():
    params = replace(centred(Params(), ratio=30), restart_latency=0.0)
    synth = Synth(params)
    cycles = [synth.step(running(n0=0, pumps=False)) for _ in range(12)]
    assert cycles[-1].freq_error_ppm == pytest.approx(0.0, abs=0.01)
    assert all(len(cycle.fb_edges) == 1 for cycle in cycles[4:])
    # the same band at 31 reads 1/30 slow
    synth = Synth(params)
    cycles = [synth.step(running(n0=1, pumps=False)) for _ in range(12)]
    assert cycles[-1].freq_error_ppm == pytest.approx((30 / 31 - 1) * 1e6, rel=1e-4)


def test_no_fb_edges_while_the_oscillator_is_off():
    synth = Synth(centred(Params()))
    cycles = [synth.step(running(en_vco=False)) for _ in range(10)]
    assert all(not cycle.fb_edges and cycle.phase_error is None for cycle in cycles)


# ------------------------------------------------------------------------------
# Restart
# ------------------------------------------------------------------------------

def first_compared(params, controls, cycles=60):
    """Index and phase error of the first comparison."""
    synth = Synth(params)
    for k in range(cycles):
        cycle = synth.step(controls)
        if cycle.phase_error is not None:
            return k, cycle.phase_error
    raise AssertionError("no comparison")


def test_restart_places_the_first_edge_by_latency_trim_and_slip():
    params = replace(centred(Params()), restart_latency=100e-12, trim_step=4e-12)
    index, first = first_compared(params, running(pumps=False, trim=5))
    lock = params.lock_point(0.6)
    # a larger trim adds delay in the restart cell, so the edge comes later
    assert first + lock == pytest.approx(100e-12 + 5 * 4e-12, abs=1e-15)
    # with slip 0 the PFD compares the reference edge after the releasing one
    assert index == Params().release_edges

    # each slipped cycle takes a VCO period out and the compared edge comes about a
    # cycle later; beyond half a reference period early the edge is compared late instead
    vco = 1 / (31 * F_REF)
    found = {}
    for slip in (1, 2, 9, 31):
        found[slip] = first_compared(params, running(pumps=False, trim=5, slip=slip))
        expected = (first - slip * vco + lock + T_REF / 2) % T_REF - T_REF / 2 - lock
        assert found[slip][1] == pytest.approx(expected, abs=1e-15)
    assert found[31][1] > 0 > first - 30 * vco
    # done and two more falling edges after the slipped cycles, then each slip a cycle
    assert found[1][0] - index in (4, 5)
    assert found[9][0] - found[2][0] == 7


def test_pfd_enable_waits_three_falling_edges_after_done():
    # done falls on the falling fb edge of the first whole cycle; the enable takes it on
    # the third falling reference edge after it, and the next rising edge is compared
    params = replace(centred(Params()), restart_latency=100e-12)
    synth = Synth(params)
    cycles = [synth.step(running(pumps=False, slip=2)) for _ in range(20)]
    edges = [edge for cycle in cycles for edge in cycle.fb_edges]
    falling = edges[2] + 31 / 2 / (31 * F_REF)
    first = next(k for k, cycle in enumerate(cycles) if cycle.phase_error is not None)
    enable = (np.floor(falling / T_REF - 0.5) + 1 + 2 + 0.5) * T_REF
    assert cycles[first].t >= enable > cycles[first - 1].t
    for count in (1, 5):
        edged = Synth(replace(params, enable_edges=count))
        cycles = [edged.step(running(pumps=False, slip=2)) for _ in range(20)]
        assert next(k for k, cycle in enumerate(cycles) if cycle.phase_error is not None) == first + count - 3


def test_slipped_cycles_divide_by_n_minus_one():
    params = replace(centred(Params()), restart_latency=100e-12)
    synth = Synth(params)
    cycles = [synth.step(running(pumps=False, slip=6)) for _ in range(16)]
    edges = np.array([edge for cycle in cycles for edge in cycle.fb_edges])
    counts = np.round(np.diff(edges) * 31 * F_REF).astype(int)
    assert list(counts[:8]) == [30] * 6 + [31] * 2


def test_slipped_error_wraps_at_half_a_reference_period():
    # 1.1 ns early at slip 0 and 15 periods out: the edge leads by 2.61 ns, which the PFD
    # and the arbiter both take as 0.51 ns late on the next reference edge
    params = replace(centred(Params()), restart_latency=-1.1e-9 + Params().lock_point(0.6))
    vco = 1 / (31 * F_REF)
    _, error = first_compared(params, running(pumps=False, slip=15))
    assert error == pytest.approx(T_REF - 1.1e-9 - 15 * vco, abs=0.01e-12)
    synth = Synth(params)
    cycles = [synth.step(running(slip=15)) for _ in range(40)]
    compared = [cycle for cycle in cycles if cycle.phase_error is not None]
    assert compared[0].early is False
    # up alone for the late edge raises vp, and the error falls
    assert compared[0].vp > params.vref + 5e-3
    assert compared[5].phase_error < compared[0].phase_error - 50e-12


def test_pfd_ignores_the_cycles_before_its_enable():
    params = replace(centred(Params()), restart_latency=Params().lock_point(0.6) + 40e-12)
    synth = Synth(params)
    cycles = [synth.step(running(slip=20)) for _ in range(40)]
    compare = next(k for k, cycle in enumerate(cycles) if cycle.phase_error is not None)
    released = Params().release_edges - 1
    assert compare >= released + 20 + 2
    assert all(not cycle.wide for cycle in cycles[:compare])
    assert all(cycle.vp == pytest.approx(params.vref) and cycle.vi == pytest.approx(0.6) for cycle in cycles[:compare])
    assert sum(len(cycle.fb_edges) for cycle in cycles[:compare]) >= compare - released - 1
    assert cycles[compare].early is False


def test_release_waits_for_the_set_count_of_reference_edges():
    # with slip 0 the PFD sees the reference edge after the releasing one
    for edges in (2, 3):
        synth = Synth(replace(centred(Params()), release_edges=edges))
        cycles = [synth.step(running(pumps=False)) for _ in range(10)]
        released = next(k for k, cycle in enumerate(cycles) if cycle.phase_error is not None) - 1
        assert released == edges - 1


def test_arbiter_reports_the_first_edge_order_once():
    late = replace(centred(Params()), restart_latency=30e-12)
    cycles = [Synth(late).step(running(pumps=False)) for _ in range(1)]
    synth = Synth(late)
    cycles = [synth.step(running(pumps=False)) for _ in range(8)]
    flags = [cycle.early for cycle in cycles if cycle.early is not None]
    assert flags == [False]
    synth = Synth(replace(late, restart_latency=-30e-12))
    flags = [cycle.early for cycle in (synth.step(running(pumps=False)) for _ in range(8)) if cycle.early is not None]
    assert flags == [True]


def test_arbiter_decides_about_its_decision_point():
    # the first compared edge 8 ps after the reference edge: late against a point at 0 or
    # 5 ps, early against one at 12 or 20 ps
    params = replace(centred(Params()), restart_latency=8e-12)
    for point, early in ((0.0, False), (5e-12, False), (12e-12, True), (20e-12, True)):
        synth = Synth(replace(params, arbiter_point=point))
        flags = [cycle.early for cycle in (synth.step(running(pumps=False)) for _ in range(8)) if cycle.early is not None]
        assert flags == [early], point
    # 8 ps before the reference edge is early against a point at 0, late against one at -12 ps
    lead = replace(params, restart_latency=-8e-12)
    for point, early in ((0.0, True), (-12e-12, False)):
        synth = Synth(replace(lead, arbiter_point=point))
        flags = [cycle.early for cycle in (synth.step(running(pumps=False)) for _ in range(8)) if cycle.early is not None]
        assert flags == [early], point


def test_arbiter_point_must_be_finite():
    with pytest.raises(ModelError):
        replace(Params(), arbiter_point=float("nan")).check()


COURSE = ([1e-9, 3e-9, 10e-9, 30e-9], [-100e-6, -40e-6, -5e-6, 0.0])


def test_wake_drift_follows_its_table_and_holds_the_settled_end():
    params = centred(Params(), drift=COURSE)
    assert params.drift(2e-9) == pytest.approx(-70e-6)
    assert params.drift(6.5e-9) == pytest.approx(-22.5e-6)
    assert params.drift(0.0) == pytest.approx(-100e-6)
    assert params.drift(1e-6) == 0.0
    rising = centred(Params(), drift=(COURSE[0], [-value for value in COURSE[1]]))
    assert rising.drift(2e-9) == pytest.approx(70e-6)
    assert centred(Params()).drift(2e-9) == 0.0

    # open loop, each cycle's frequency error is the course at the cycle's centre
    synth = Synth(params)
    cycles = [synth.step(running(pumps=False)) for _ in range(16)]
    released = synth.released_at
    for cycle in cycles:
        if cycle.freq_error_ppm is not None:
            expected = params.drift(cycle.t + T_REF / 2 - released) * 1e6
            assert cycle.freq_error_ppm == pytest.approx(expected, abs=0.05)
    ppm = [cycle.freq_error_ppm for cycle in cycles if cycle.freq_error_ppm is not None]
    assert ppm[0] == pytest.approx(-31.56, abs=0.05) and ppm[0] < ppm[1] < ppm[2]
    assert ppm[-1] == pytest.approx(0.0, abs=0.05)
    flat_synth = Synth(centred(Params()))
    still = [cycle.freq_error_ppm for cycle in (flat_synth.step(running(pumps=False)) for _ in range(12))
             if cycle.freq_error_ppm is not None]
    assert max(abs(value) for value in still) < 0.05


def test_garbled_wake_drift_fails():
    times, offsets = COURSE
    for garbled in ((times, offsets[:-1]), (times[::-1], offsets), ([-1e-9] + times[1:], offsets),
                    (times[:1], offsets[:1]), (times, offsets[:-1] + [float("nan")])):
        with pytest.raises(ModelError):
            replace(Params(), drift_times=list(garbled[0]), drift_offsets=list(garbled[1])).check()
    assert replace(Params(), drift_times=times, drift_offsets=offsets).check()


def test_garbled_enable_edges_fail():
    for changes in (dict(enable_edges=0), dict(enable_edges=2.5)):
        with pytest.raises(ModelError):
            replace(Params(), **changes).check()
    assert replace(Params(), enable_edges=1).check()


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def test_correction_has_the_right_sign():
    params = replace(centred(Params()), restart_latency=Params().lock_point(0.6) + 20e-12)
    synth = Synth(params)
    cycles = [synth.step(running()) for _ in range(8)]
    compared = [cycle for cycle in cycles if cycle.phase_error is not None]
    assert len(compared) == 5
    # fb late: vp and vi rise, and the error falls
    assert compared[0].phase_error == pytest.approx(20e-12, abs=0.01e-12)
    assert compared[1].vp > params.vref + 5e-3
    assert compared[-1].vi > 0.6
    assert compared[-1].phase_error < compared[0].phase_error - 5e-12


def test_static_offset_from_pump_mismatch_and_trst():
    base = replace(flat(centred(Params()), 300e-6, 300e-6), skew=0.0, trst=150e-12)
    for scale, expected in ((1.03, -150e-12 * 0.03), (0.97, 150e-12 * 0.03 / 0.97)):
        params = flat(base, 300e-6 * scale, 300e-6)
        assert params.lock_point(0.6) == pytest.approx(expected, rel=1e-9)
        synth = Synth(replace(params, restart_latency=10e-12))
        controls = running()
        for _ in range(4000):
            cycle = synth.step(controls)
        raw = (cycle.fb_edges[0] - cycle.t + T_REF / 2) % T_REF - T_REF / 2
        assert raw == pytest.approx(expected, abs=0.05e-12)
        assert cycle.phase_error == pytest.approx(0.0, abs=0.05e-12)
    # an up pump 3 % strong locks fb early, a weak one late
    assert flat(base, 309e-6, 300e-6).lock_point(0.6) < 0 < flat(base, 291e-6, 300e-6).lock_point(0.6)


def test_wide_flags_a_pulse_beyond_reset_and_margin():
    params = replace(centred(Params()), wide_lag=25e-12, wide_lead=25e-12)
    for error, expected in ((15e-12, False), (40e-12, True), (-40e-12, True)):
        synth = Synth(replace(params, restart_latency=params.lock_point(0.6) + error))
        cycles = [synth.step(running()) for _ in range(8)]
        compared = [cycle for cycle in cycles if cycle.phase_error is not None]
        assert compared[0].wide is expected


def test_wide_takes_the_margin_of_the_lone_pulse():
    # fb late leaves up alone (the lag margin), fb early leaves dn alone (the lead margin)
    for lag, lead, expected in ((50e-12, 10e-12, {30e-12: False, -30e-12: True}),
                                (10e-12, 50e-12, {30e-12: True, -30e-12: False})):
        params = replace(centred(Params()), wide_lag=lag, wide_lead=lead)
        for error, flagged in expected.items():
            synth = Synth(replace(params, restart_latency=params.lock_point(0.6) + error))
            cycles = [synth.step(running()) for _ in range(8)]
            compared = [cycle for cycle in cycles if cycle.phase_error is not None]
            assert compared[0].wide is flagged


# ------------------------------------------------------------------------------
# Hold, precharge and monitor
# ------------------------------------------------------------------------------

def test_hold_leaks_and_steps():
    params = replace(centred(Params()), hold_leakage=30e-12, hold_step=1e-3, release_step=-0.5e-3)
    synth = Synth(params)
    synth.vi = 0.6
    idle = Controls(band=12, en_bias=True, hold=True)
    for _ in range(32000):                      # 100 us
        cycle = synth.step(idle)
    assert cycle.vi - 0.6 == pytest.approx(1e-3 + 30e-12 * 100e-6 / 15e-12, rel=1e-3)
    released = synth.step(Controls(band=12, en_bias=True))
    assert released.vi - cycle.vi == pytest.approx(-0.5e-3, rel=1e-6)


def test_precharge_and_monitor_levels():
    synth = Synth(Params())
    synth.vi = 0.30
    cycle = synth.step(Controls(en_bias=True))
    assert cycle.vi_low and not cycle.vi_high
    synth.vi = 0.80
    assert synth.step(Controls(en_bias=True)).vi_high
    assert synth.step(Controls(en_bias=True, precharge=True)).vi == pytest.approx(0.60)


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def test_params_round_trip(tmp_path):
    params = replace(Params(), kvp=250e6, skew=3e-12)
    params.to_json(tmp_path / "params.json")
    assert Params.from_json(tmp_path / "params.json") == params


def test_garbled_params_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        Params.from_json(tmp_path / "missing.json")
    with pytest.raises(ModelError):
        Params.from_json(CASES / "model_params_unknown.json")
    with pytest.raises(ModelError):
        Params.from_json(CASES / "model_params_short_table.json")
    with pytest.raises(ModelError):
        Synth(replace(Params(), ci=0.0))


def test_hold_leakage_follows_vi_from_a_table():
    params = replace(centred(Params()), hold_leakage=[60e-12, 0.0, -20e-12], leak_vi=[0.44, 0.60, 0.76],
                     hold_step=0.0, release_step=0.0)
    assert params.leakage(0.52) == pytest.approx(30e-12)
    for start, current in ((0.44, 60e-12), (0.76, -20e-12)):
        synth = Synth(params)
        synth.vi = start
        for _ in range(3200):                   # 10 us
            cycle = synth.step(Controls(band=12, en_bias=True, hold=True))
        assert cycle.vi - start == pytest.approx(current * 10e-6 / 15e-12, rel=0.02)


def test_gains_scale_from_the_gain_band():
    params = replace(Params(), band_span_hz=[0.2e9] * 31 + [0.1e9], kvp_exponent=1.0)
    table = list(params.band_hz)
    table[31] = table[params.gain_band] / 2
    params = replace(params, band_hz=table)
    assert params.gains(params.gain_band) == (params.kvi, params.kvp)
    kvi, kvp = params.gains(31)
    assert kvi == pytest.approx(params.kvi / 2)
    assert kvp == pytest.approx(params.kvp / 2)
    assert params.channel_band(31) == int(np.argmin(np.abs(np.array(table) - 31 * F_REF)))


def test_restart_error_wraps_and_takes_the_trim_table():
    params = replace(Params(), restart_latency=-1.1e-9, trim_step=5e-12)
    vco = T_REF / 31
    assert params.restart_error(0, 4, 31) == pytest.approx(-1.1e-9 + 20e-12)
    # 15 slips put the edge 2.61 ns early, which reads 0.51 ns late
    assert params.restart_error(15, 0, 31) == pytest.approx(T_REF - 1.1e-9 - 15 * vco)
    table = replace(params, trim_codes=[0, 16, 31], trim_delays=[0, 90e-12, 150e-12])
    assert table.restart_error(0, 8, 31) - table.restart_error(0, 0, 31) == pytest.approx(45e-12)
