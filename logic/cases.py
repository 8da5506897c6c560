# ------------------------------------------------------------------------------
# cases.py    self-checking cases of pll_ctrl around the loop model
# ------------------------------------------------------------------------------

import numpy as np
from cocotb.triggers import Timer

from logic.loop import RATIO, STATES, Loop
from logic.measure import settle_time

COLD_LIMIT   = 50e-6            # cold lock, enable to 1 ppm and 10 ps
RELOCK_LIMIT = 500e-9           # relock after standby
VI_WINDOW    = (0.44, 0.76)

SLIP_WINDOW  = range(12, 28)    # slips of the trim search
PARK         = 24               # delay code while the slip is searched
CARRY        = 16               # delay codes in about one VCO period
TRIALS       = 9

CTRL, BAND, SEARCH, LOCK, RUN, TRIM, STATUS, SLIP = range(8)


def target(params, chan):
    return (params.n_base + chan) * params.f_ref


def needed_vi(params, band, chan, tank_shift=0.0):
    """vi at which a band reaches the channel, with vp at vref."""
    kvi, _ = params.gains(band)
    return params.vi_centre + (target(params, chan) - params.band_hz[band] * (1 + tank_shift)) / kvi


async def begin(dut, params, seed, chan=0, tank_shift=0.0, window_phase=0.0):
    loop = Loop(dut, params, tank_shift=tank_shift, seed=seed, window_phase=window_phase)
    await loop.reset()
    loop.set_pins(chan=chan, en=1)
    return loop


async def wait_lock(loop, limit):
    return await loop.run_until(lambda item: item.out("locked") or item.state() == "FAIL", limit)


def check_lock(loop, label, since, locked_at, limit, chan):
    """Lock within limit of since, on the right channel, with vi inside the window."""
    if not loop.check(f"{label}_locked", locked_at is not None and loop.out("locked"),
                      f"state {loop.state()}, cal_fail {loop.out('cal_fail')}"):
        return False
    loop.check(f"{label}_lock_time", locked_at - since <= limit, f"{(locked_at - since) * 1e6:.2f} us")
    loop.check(f"{label}_channel", loop.out("n0") == chan, f"n0 {loop.out('n0')}")
    loop.check(f"{label}_vi_at_lock", VI_WINDOW[0] < loop.last.vi < VI_WINDOW[1], f"vi {loop.last.vi:.4f} V")
    loop.check(f"{label}_no_cal_fail", loop.out("cal_fail") == 0)
    return True


def restart_error(params, chan, slip, trim):
    """Error of the first compared fb edge after a release, wrapped as the arbiter
    wraps it, without the wake drift."""
    return params.restart_error(slip, trim, params.n_base + chan)


def crossing(params, chan, trim):
    """Slip, not rounded, at which the restart error falls through zero nearest the middle
    of the slip window: the error loses a VCO period a slip and wraps every reference period."""
    period = 1 / params.f_ref
    vco = period / (params.n_base + chan)
    level = params.restart_latency + params.trim_delay(trim)
    middle = (SLIP_WINDOW[0] + SLIP_WINDOW[-1]) / 2
    return (level + round((middle * vco - level) / period) * period) / vco


def restart_position(params, chan, slip, trim):
    """Delay that the slip and trim codes put on the restart edge, without wrapping."""
    vco = 1 / (params.f_ref * (params.n_base + chan))
    return params.trim_delay(trim) - slip * vco


def refreshed(slip, trim, early, whole=False):
    """Slip and trim after one refresh; whole for wide over two clk80 cycles of the wake."""
    if whole and (slip != 0 if early else slip != 31):
        return slip - 1 if early else slip + 1, trim
    if early:
        if trim != 31:
            return slip, trim + 1
        return (slip - 1, 31 - CARRY) if slip != 0 else (slip, trim)
    if trim != 0:
        return slip, trim - 1
    return (slip + 1, CARRY) if slip != 31 else (slip, trim)


def wide_twice(loop, decision):
    """Whether the model's flag, as the flag's flip-flop presents it once a clk80
    cycle, was high in two cycles in a row from the first comparison of the release
    before a refresh until three clk80 cycles before it, which the synchroniser and
    the logic take."""
    when = decision[0]
    first = [item[0] for item in loop.first_compares if item[0] < when]
    if not first:
        return False
    trace = loop.arrays()
    period = 1 / loop.params.f_ref
    index = np.flatnonzero((trace["t"] >= first[-1] - period / 2) &
                           (trace["t"] <= when - 3 * RATIO * period + period / 2) & (trace["wide"] == 1))
    cycles = sorted({int(item) // RATIO for item in np.rint(trace["t"][index] / period) - 2})
    return any(later - earlier == 1 for earlier, later in zip(cycles, cycles[1:]))


def check_decisions(loop, label, trials=None):
    """Every trim trial and refresh took the early of the model's comparison since
    the last release, never a stale or missing one."""
    seen = [item for item in loop.decisions if item[1] == "trial"]
    stale = [f"{kind} at {when * 1e6:.3f} us saw early {early}, comparison {comparison}"
             for when, kind, early, comparison in loop.decisions if comparison is None or early != comparison]
    loop.check(f"{label}_decisions_fresh", loop.decisions and not stale,
               f"{len(loop.decisions)} decisions" + (f", {stale[0]}" if stale else ""))
    if trials is not None:
        loop.check(f"{label}_trials", len(seen) == trials, f"{len(seen)} trials")


def codes(loop):
    return loop.out("slip"), loop.out("trim")


def transition(trace, name, level, after):
    """Index of the first cycle at or after time `after` where trace[name] has just become level."""
    values = trace[name]
    found = np.flatnonzero((trace["t"][1:] >= after) & (values[1:] == level) & (values[:-1] != level))
    return int(found[0]) + 1 if found.size else None


def check_order(loop, label, after, steps):
    """Control changes in the given order, each a set number of clk80 cycles after the first.

    steps holds (name, level, clk80 cycles after the first change)."""
    trace = loop.arrays()
    seen = {name: transition(trace, name, level, after) for name, level, _ in steps}
    first = seen[steps[0][0]]
    passed = None not in seen.values() and all(seen[name] - first == cycles * RATIO for name, _, cycles in steps)
    text = ", ".join(f"{name} to {level} at " + ("never" if seen[name] is None else
                     f"{(seen[name] - first) / RATIO:g} clk80 cycles") for name, level, _ in steps)
    return loop.check(f"{label}_order", passed, text)


def check_flag_test(loop, label, since, state, before=None):
    """flag_test high for exactly one clk80 cycle of the given state after since,
    and ahead of the sample index before if one is given."""
    trace = loop.arrays()
    inside = trace["state"] == STATES.index(state)
    tested = np.flatnonzero((trace["t"] > since) & inside & (trace["flag_test"] == 1))
    passed = (tested.size == RATIO and tested[-1] - tested[0] == RATIO - 1 and
              (before is None or tested[-1] < before))
    text = (f"flag_test high for {tested.size / RATIO:g} clk80 cycles of {state}" +
            (f", from {(trace['t'][tested[0]] - since) * 1e9:.1f} ns" if tested.size else ""))
    return loop.check(f"{label}_flag_test", passed, text)


def check_settle(loop, label, since, limit):
    trace = loop.arrays()
    settle = settle_time(trace["t"], trace["phase_error"], trace["freq_error_ppm"], since)
    text = "never" if settle is None else f"{settle * 1e6:.3f} us"
    loop.check(f"{label}_settle", settle is not None and settle <= limit, text)
    return settle


# ------------------------------------------------------------------------------
# Cold start and relock (also run by the model bench)
# ------------------------------------------------------------------------------

async def cold(dut, params, seed, chan=0, tank_shift=0.0, window_phase=0.0, after=5e-6):
    loop = await begin(dut, params, seed, chan, tank_shift, window_phase)
    locked_at = await wait_lock(loop, 80e-6)
    enable = loop.pin_time("en", 1)
    if not check_lock(loop, "cold", enable, locked_at, COLD_LIMIT, chan):
        return loop
    # the nearest band, or one within the two counts that the 512-cycle windows can misread
    errors = np.abs(np.asarray(params.band_hz) * (1 + tank_shift) - target(params, chan))
    error = errors[loop.out("band")]
    misread = 2 * target(params, chan) / 512
    loop.check("cold_band_nearest", error <= errors.min() + misread,
               f"band {loop.out('band')} {error / 1e6:.1f} MHz off, nearest {errors.min() / 1e6:.1f} MHz")
    loop.marks["search_error_hz"] = float(error)
    check_flag_test(loop, "cold", enable, "ACQUIRE")
    await loop.run(after)
    loop.check("cold_held", loop.out("locked") and not loop.out("lost"), f"state {loop.state()}")
    loop.check("cold_cal_fail_clear", not loop.arrays()["cal_fail"].any(), "slip %d, trim %d" % codes(loop))
    check_decisions(loop, "cold", TRIALS)
    check_settle(loop, "cold", enable, COLD_LIMIT)
    return loop


async def relock(dut, params, seed, chan=0, standby_us=100.0, tank_shift=0.0, window_phase=0.0,
                 wake_params=None, locked_for=3e-6, after=3e-6):
    """Cold lock, standby and a wake. wake_params are Params fields changed as
    standby begins, for example a restart latency taken at another temperature."""
    loop = await cold(dut, params, seed, chan, tank_shift, window_phase, after=locked_for)
    if not loop.out("locked"):
        return loop
    band, before = loop.out("band"), codes(loop)

    # standby: hold first, the pumps and the oscillator a clk80 cycle later
    asleep = loop.time
    loop.set_pins(standby=1)
    await loop.clock_cycles(4)
    held = {name: loop.out(name) for name in ("en_bias", "en_vco", "en_div", "en_cp", "en_out", "hold",
                                              "precharge", "restart_req", "locked")}
    expected = {"en_bias": 1, "en_vco": 0, "en_div": 0, "en_cp": 0, "en_out": 0, "hold": 1, "precharge": 0,
                "restart_req": 0, "locked": 0}
    loop.check("standby_controls", held == expected and loop.state() == "STANDBY", f"{held}")
    check_order(loop, "standby", asleep, (("hold", 1, 0), ("en_cp", 0, 1), ("en_vco", 0, 1)))
    gate = int(dut.gate_idle.enable_latched.value)
    loop.check("standby_clock_gated", gate == 0, f"clock gate enable {gate}")
    for name, value in (wake_params or {}).items():
        setattr(loop.synth.params, name, value)
    await loop.run(standby_us * 1e-6 - 4 * 4 / params.f_ref)
    loop.check("standby_band_held", loop.out("band") == band and loop.state() == "STANDBY",
               f"band {loop.out('band')} against {band}")

    # wake: restart_req rises two clk80 cycles after the first edge that sees standby low
    loop.set_pins(standby=0)
    locked_at = await loop.run_until(lambda item: item.out("locked"), 20 * RELOCK_LIMIT)
    wake = loop.pin_time("standby", 0)
    trace = loop.arrays()
    rises = np.flatnonzero((trace["t"] > wake) & (trace["restart_req"] == 1))
    period = 1 / params.f_ref

    # standby falls mid-cycle, the next clk80 edge sees it, restart_req follows
    # two clk80 cycles later and reaches the model at the next reference edge
    expected = wake + 2 * period + 2 * 4 * period + period
    seen = trace["t"][rises[0]] if rises.size else np.inf
    loop.check("wake_restart_delay", abs(seen - expected) < period / 2,
               f"restart_req seen {(seen - wake) * 1e9:.2f} ns after standby fell")
    check_order(loop, "wake", wake, (("en_cp", 1, 0), ("hold", 0, 1), ("restart_req", 1, 2)))
    check_flag_test(loop, "wake", wake, "WAKE", rises[0] if rises.size else None)
    loop.check("relock_locked", locked_at is not None, f"state {loop.state()}")
    if locked_at is None:
        return loop
    loop.check("relock_time", locked_at - wake <= RELOCK_LIMIT, f"{(locked_at - wake) * 1e9:.1f} ns")
    await loop.run(after)
    loop.check("relock_held", loop.out("locked") and not loop.out("lost") and loop.out("band") == band,
               f"state {loop.state()}, band {loop.out('band')}")
    # the cold start's own wake after the trim refreshed once already
    refreshes = [item for item in loop.decisions if item[1] == "refresh" and item[0] >= asleep]
    expected = refreshed(*before, refreshes[-1][2], wide_twice(loop, refreshes[-1])) if refreshes else None
    loop.check("relock_trim_refresh", len(refreshes) == 1 and codes(loop) == expected,
               f"{len(refreshes)} refreshes, slip and trim {before} to {codes(loop)}, expected {expected}")
    check_decisions(loop, "relock", TRIALS)
    loop.marks["trim_before"] = before[1]
    loop.marks["slip_before"] = before[0]
    return loop


# ------------------------------------------------------------------------------
# Calibration that cannot succeed
# ------------------------------------------------------------------------------

async def expect_cal_fail(loop, label, limit):
    failed_at = await loop.run_until(lambda item: item.out("cal_fail"), limit)
    trace = loop.arrays()
    loop.check(f"{label}_cal_fail", failed_at is not None, f"state {loop.state()}")
    loop.check(f"{label}_never_locked", not trace["locked"].any(), f"state {loop.state()}")
    return failed_at


async def railed_band(dut, params, seed, chan=1, window_phase=0.0):
    """A band override whose channel needs vi beyond the integral range."""
    best = int(np.argmin([abs(needed_vi(params, band, chan) - params.vi_centre) for band in range(32)]))
    band = next(item for item in range(best, 32) if needed_vi(params, item, chan) > 0.80)
    loop = Loop(dut, params, seed=seed, window_phase=window_phase)
    await loop.reset()
    await loop.write(BAND, 0x80 | band)
    loop.set_pins(chan=chan, en=1)
    await expect_cal_fail(loop, "railed", COLD_LIMIT)
    loop.check("railed_state", loop.state() == "FAIL" and loop.out("band") == band,
               f"state {loop.state()}, band {loop.out('band')}, vi {loop.last.vi:.3f} V")
    loop.marks["band"] = band
    return loop


async def out_of_range(dut, params, seed, chan=0, tank_shift=0.12, window_phase=0.0):
    """A tank so far off that no band reaches the channel."""
    loop = await begin(dut, params, seed, chan, tank_shift, window_phase)
    await expect_cal_fail(loop, "range", COLD_LIMIT)
    loop.check("range_state", loop.state() == "FAIL", f"state {loop.state()}, vi {loop.last.vi:.3f} V")
    return loop


async def dead_pump(dut, params, seed, chan=1, tank_shift=0.0, window_phase=0.0):
    """Both pumps dead: the count stays within a window of W, the phase never settles."""
    # a picoampere stands for a dead pump, since the model divides by the up current
    params.ii_up = [1e-12] * len(params.vi_grid)
    params.ii_dn = [1e-12] * len(params.vi_grid)
    params.vp_area = 1e-9
    loop = await begin(dut, params, seed, chan, tank_shift, window_phase)
    await expect_cal_fail(loop, "dead_pump", COLD_LIMIT)
    error = params.band_hz[loop.out("band")] * (1 + tank_shift) - target(params, chan)
    loop.check("dead_pump_state", loop.state() == "FAIL", f"state {loop.state()}, "
               f"band {loop.out('band')} {error / 1e6:+.1f} MHz from the channel")
    return loop


async def trim_end(dut, params, seed, latency=-0.35e-9, chan=1, window_phase=0.0):
    """A restart latency whose zero crossing lies just beyond the slip window. The search
    ends at the window's edge with the delay at its end, short of the global end, so the
    loop locks without cal_fail; the wake after the trim and each later wake carry the
    codes on by one refresh each."""
    params.restart_latency = latency
    # beyond the top the last slip is late even with no delay, beyond the bottom the first
    # is early even with the whole delay
    high = crossing(params, chan, 0) > SLIP_WINDOW[-1]
    low = crossing(params, chan, 31) < SLIP_WINDOW[0]
    searched = (SLIP_WINDOW[-1], 0) if high else (SLIP_WINDOW[0], 31)
    loop = await begin(dut, params, seed, chan, 0.0, window_phase)
    loop.check("trim_end_beyond_window", high != low,
               f"zero crossing at slip {crossing(params, chan, 0):.1f} with no delay and "
               f"{crossing(params, chan, 31):.1f} with the whole delay")
    locked_at = await wait_lock(loop, 80e-6)
    if not check_lock(loop, "trim_end", loop.pin_time("en", 1), locked_at, COLD_LIMIT, chan):
        return loop
    refreshes = [item for item in loop.decisions if item[1] == "refresh"]
    locked_codes = refreshed(*searched, restart_error(params, chan, *searched) < 0,
                             bool(refreshes) and wide_twice(loop, refreshes[-1]))
    loop.check("trim_end_codes", codes(loop) == locked_codes and not loop.out("cal_fail"),
               f"slip and trim {codes(loop)}, expected {searched} from the search and {locked_codes} after "
               f"its wake, cal_fail {loop.out('cal_fail')}")
    check_decisions(loop, "trim_end", TRIALS)

    # the next wake carries on by one more refresh
    await loop.run(1e-6)
    wake = await standby_and_wake(loop)
    locked_at = await loop.run_until(lambda item: item.out("locked"), 20 * RELOCK_LIMIT)
    refreshes = [item for item in loop.decisions if item[1] == "refresh"]
    carried = refreshed(*locked_codes, restart_error(params, chan, *locked_codes) < 0,
                        wide_twice(loop, refreshes[-1]))
    loop.check("trim_end_carry", locked_at is not None and codes(loop) == carried and not loop.out("cal_fail"),
               f"slip and trim {codes(loop)}, expected {carried}, cal_fail {loop.out('cal_fail')}, "
               + ("no relock" if locked_at is None else f"relock {(locked_at - wake) * 1e9:.0f} ns"))
    return loop


async def standby_and_wake(loop, standby=2e-6):
    loop.set_pins(standby=1)
    await loop.run(standby)
    loop.set_pins(standby=0)
    await loop.clock_cycles(1)
    return loop.pin_times["standby"][-1][0]


async def flag_low_dead_pump(dut, params, seed, chan=0, window_phase=0.5, offset_hz=5e6, watch=3e-6):
    """Locked, then in standby the flag sticks low, both pumps die and the tank
    moves 5 MHz: the wake must not give lock, because the flag never answers
    its test, and cal_fail follows when WAKE and then ACQUIRE run out."""
    loop = await cold(dut, params, seed, chan, 0.0, window_phase, after=2e-6)
    if not loop.out("locked"):
        return loop
    loop.stick_wide(0)
    loop.set_pins(standby=1)
    await loop.clock_cycles(2)
    synth = loop.synth.params
    synth.ii_up = [1e-12] * len(synth.vi_grid)
    synth.ii_dn = [1e-12] * len(synth.vi_grid)
    synth.vp_area = 1e-9
    loop.synth.tank_shift += offset_hz / target(params, chan)
    wake = await standby_and_wake(loop)
    locked_at = await loop.run_until(lambda item: item.out("locked"), watch)
    trace = loop.arrays()
    after = trace["t"] >= wake
    drift = np.nanmax(np.abs(trace["phase_error"][after])) * 1e12
    loop.check("flag_low_never_locks", locked_at is None,
               "never" if locked_at is None else f"locked {(locked_at - wake) * 1e9:.0f} ns after the wake, "
               f"phase error up to {drift:.0f} ps")

    if locked_at is None:
        failed_at = await loop.run_until(lambda item: item.out("cal_fail") or item.out("locked"), 20e-6)
        loop.check("flag_low_cal_fail", failed_at is not None and loop.state() == "FAIL",
                   f"state {loop.state()}" if failed_at is None else
                   f"cal_fail {(failed_at - wake) * 1e6:.2f} us after the wake, state {loop.state()}")
        loop.marks["cal_fail_after_wake_us"] = None if failed_at is None else (failed_at - wake) * 1e6

    # a lock taken anyway must still be lost once the count slips
    if locked_at is not None:
        lost_at = await loop.run_until(lambda item: item.out("lost"), 40e-6)
        loop.check("flag_low_lost_later", lost_at is not None,
                   "never" if lost_at is None else f"lost {(lost_at - wake) * 1e6:.1f} us after the wake")
        loop.marks["lost_after_wake_us"] = None if lost_at is None else (lost_at - wake) * 1e6
    return loop


async def flag_high_cold(dut, params, seed, chan=1, window_phase=0.25):
    """The flag stuck high from reset: no lock, and cal_fail once ACQUIRE runs out."""
    loop = Loop(dut, params, seed=seed, window_phase=window_phase)
    loop.stick_wide(1)
    await loop.reset()
    loop.set_pins(chan=chan, en=1)
    await expect_cal_fail(loop, "flag_high", 2 * COLD_LIMIT)
    loop.check("flag_high_state", loop.state() == "FAIL", f"state {loop.state()}")
    return loop


async def flag_high_wake(dut, params, seed, chan=0, window_phase=0.7):
    """Locked, then the flag sticks high in standby: the wake never locks, and
    cal_fail follows when WAKE and then ACQUIRE run out."""
    loop = await cold(dut, params, seed, chan, 0.0, window_phase, after=2e-6)
    if not loop.out("locked"):
        return loop
    loop.stick_wide(1)
    wake = await standby_and_wake(loop)
    failed_at = await loop.run_until(lambda item: item.out("cal_fail"), 20e-6)
    trace = loop.arrays()
    relocked = trace["locked"][trace["t"] >= wake].any()
    loop.check("flag_high_wake_never_locks", not relocked, f"state {loop.state()}")
    loop.check("flag_high_wake_cal_fail", failed_at is not None and loop.state() == "FAIL",
               f"state {loop.state()}" if failed_at is None else
               f"cal_fail {(failed_at - wake) * 1e6:.2f} us after the wake, state {loop.state()}")
    return loop


# ------------------------------------------------------------------------------
# Loss of lock
# ------------------------------------------------------------------------------

async def slip(dut, params, seed, chan=1, tank_shift=0.02, window_phase=0.3, edges=12):
    """Feedback edges withheld from the band counter while the loop stays locked."""
    loop = await cold(dut, params, seed, chan, tank_shift, window_phase, after=3e-6)
    if not loop.out("locked"):
        return loop
    loop.check("slip_quiet", not loop.arrays()["lost"].any(), "lost before the slip")
    loop.withhold_fb(edges)
    lost_at = await loop.run_until(lambda item: item.out("lost"), 2e-6)
    loop.check("slip_lost", lost_at is not None and loop.state() != "LOCKED", f"state {loop.state()}")
    locked_at = await wait_lock(loop, 15e-6)
    loop.check("slip_relocked", locked_at is not None and loop.out("locked") and loop.out("lost"),
               f"state {loop.state()}, lost {loop.out('lost')}")
    await loop.write(STATUS, 0x02)
    await loop.clock_cycles(2)
    loop.check("slip_lost_cleared", loop.out("lost") == 0 and loop.out("locked"))
    return loop


async def kick(dut, params, seed, chan=0, tank_shift=0.0, window_phase=0.6, step=0.015):
    """A tank step while locked pushes vi out of the window; auto-recalibrate finds a new band."""
    loop = await begin(dut, params, seed, chan, tank_shift, window_phase)
    await loop.write(CTRL, 0x08)
    locked_at = await wait_lock(loop, 80e-6)
    if not check_lock(loop, "kick_first", loop.pin_time("en", 1), locked_at, COLD_LIMIT, chan):
        return loop
    await loop.run(2e-6)
    band = loop.out("band")
    loop.synth.tank_shift += step
    kicked = loop.time
    lost_at = await loop.run_until(lambda item: item.out("lost"), 3e-6)
    loop.check("kick_lost", lost_at is not None, f"state {loop.state()}, vi {loop.last.vi:.3f} V")
    searched = await loop.run_until(lambda item: item.state() == "SEARCH", 1e-6)
    loop.check("kick_recalibrates", searched is not None, f"state {loop.state()}")
    locked_at = await wait_lock(loop, 80e-6)
    if check_lock(loop, "kick_second", kicked, locked_at, COLD_LIMIT, chan):
        loop.check("kick_new_band", loop.out("band") != band and loop.out("lost") == 1,
                   f"band {band} to {loop.out('band')}")
    return loop


# ------------------------------------------------------------------------------
# Registers and channel change
# ------------------------------------------------------------------------------

async def registers(dut, params, seed, window_phase=0.45):
    loop = Loop(dut, params, seed=seed, window_phase=window_phase)
    await loop.reset()

    # values after reset
    resets = {CTRL: 0x00, BAND: 0x10, SEARCH: 0x98, LOCK: 0x46, RUN: 0x46, TRIM: 0x10, STATUS: 0x00,
              SLIP: 0x00, 0x8: 0x00, 0xF: 0x00}
    read = {address: await loop.read(address) for address in resets}
    loop.check("registers_reset", read == resets, " ".join(f"{a:x}:{v:02x}" for a, v in read.items()))

    # enable and channel 1 from CTRL, then writes during the search
    await loop.write(CTRL, 0x05)
    loop.marks["t_enable"] = loop.time
    searching = await loop.run_until(lambda item: item.state() == "SEARCH", 10e-6)
    await loop.run(3e-6)
    writes = {LOCK: 0x35, RUN: 0x56, SEARCH: 0xA7}
    for address, value in writes.items():
        await loop.write(address, value)
    read = {address: await loop.read(address) for address in writes}
    status = await loop.read(STATUS)
    band_read = await loop.read(BAND)
    loop.check("registers_during_search", searching is not None and read == writes and
               status >> 4 == STATES.index("SEARCH") and band_read == loop.out("band"),
               f"read {read}, STATUS {status:02x}, BAND {band_read:02x}")
    locked_at = await wait_lock(loop, 80e-6)
    if not check_lock(loop, "registers", loop.marks["t_enable"], locked_at, COLD_LIMIT, 1):
        return loop

    # without the override, TRIM and SLIP read the codes in use
    band, slip, trim = loop.out("band"), loop.out("slip"), loop.out("trim")
    await loop.write(SLIP, slip ^ 0x1F)
    await loop.write(TRIM, trim ^ 0x1F)
    read = (await loop.read(SLIP), await loop.read(TRIM))
    loop.check("registers_codes_in_use", read == (slip, trim) and codes(loop) == (slip, trim),
               f"SLIP {read[0]:02x}, TRIM {read[1]:02x} with slip {slip}, trim {trim}")

    # overrides and a requested calibration skip the search and the trim; bits 6:5 of TRIM are ignored
    slip_code, trim_code = slip ^ 0x01, trim ^ 0x04
    await loop.write(BAND, 0x80 | band)
    await loop.write(SLIP, 0xE0 | slip_code)
    await loop.write(TRIM, 0xE0 | trim_code)
    await loop.write(CTRL, 0x15)
    recal = loop.time
    await loop.run_until(lambda item: item.state() == "START", 1e-6)
    locked_at = await wait_lock(loop, 30e-6)
    states = {int(code) for code in loop.arrays()["state"][round(recal * params.f_ref):]}
    loop.check("registers_override", locked_at is not None and loop.out("band") == band and
               codes(loop) == (slip_code, trim_code) and STATES.index("TRIM") not in states,
               f"band {loop.out('band')}, slip and trim {codes(loop)}, states {sorted(states)}")
    read = (await loop.read(BAND), await loop.read(TRIM), await loop.read(SLIP))
    loop.check("registers_override_read", read == (0x80 | band, 0x80 | trim_code, slip_code), f"{read}")

    # clearing flags that are clear, then disable from CTRL
    await loop.write(STATUS, 0x06)
    loop.check("registers_status_clear", await loop.read(STATUS) == (STATES.index("LOCKED") << 4 | 1))
    await loop.write(CTRL, 0x00)
    await loop.clock_cycles(2)
    off = [loop.out(name) for name in ("en_bias", "en_vco", "en_div", "en_cp", "en_out", "hold", "precharge",
                                       "restart_req", "locked")]
    loop.check("registers_disable", loop.state() == "OFF" and not any(off), f"{off}")
    return loop


async def channel_change(dut, params, seed, tank_shift=-0.02, window_phase=0.8):
    loop = await cold(dut, params, seed, 0, tank_shift, window_phase, after=2e-6)
    if not loop.out("locked"):
        return loop
    band = loop.out("band")
    loop.set_pins(chan=1)
    changed = loop.time
    await loop.clock_cycles(3)
    loop.check("change_restarts", loop.state() == "START" and loop.out("locked") == 0, f"state {loop.state()}")
    locked_at = await wait_lock(loop, 80e-6)
    if check_lock(loop, "change", changed, locked_at, COLD_LIMIT, 1):
        loop.check("change_band", loop.out("band") < band, f"band {band} to {loop.out('band')}")
        await loop.run(3e-6)
        check_settle(loop, "change", changed, COLD_LIMIT)
    return loop


# ------------------------------------------------------------------------------
# Trim refresh across a temperature swing
# ------------------------------------------------------------------------------

async def trim_drift(dut, params, seed, chan=1, shift=30e-12, wakes=7, standby=2e-6):
    """Trimmed cold, then the restart latency grows by shift; each wake moves the trim a step."""
    loop = await cold(dut, params, seed, chan, 0.0, 0.2, after=2e-6)
    if not loop.out("locked"):
        return loop
    start = codes(loop)
    loop.synth.params.restart_latency += shift
    steps, relocks = [], []
    for _ in range(wakes):
        loop.set_pins(standby=1)
        await loop.run(standby)
        loop.set_pins(standby=0)
        locked_at = await loop.run_until(lambda item: item.out("locked"), 4e-6)
        wake = loop.pin_times["standby"][-1][0]
        relocks.append(None if locked_at is None else round((locked_at - wake) * 1e9))
        await loop.run(1e-6)
        steps.append(codes(loop))
    loop.check("drift_relocks", None not in relocks and max(relocks) <= RELOCK_LIMIT * 1e9,
               f"lock flag {relocks} ns after each wake")

    # the delay the codes give, so that a carry counts as the period it moves
    moved = restart_position(params, chan, *steps[-1]) - restart_position(params, chan, *start)
    loop.check("drift_trim_follows", abs(moved + shift) <= 1.5 * params.trim_step and loop.out("cal_fail") == 0,
               f"slip and trim {start} then {steps}, delay moved {moved * 1e12:+.1f} ps against "
               f"{-shift * 1e12:+.1f} ps")
    check_decisions(loop, "drift", TRIALS)
    return loop


# ------------------------------------------------------------------------------
# Whole slip at a wake
# ------------------------------------------------------------------------------

async def slip_wake(dut, params, seed, chan=1, periods=1, window_phase=0.2, standby=2e-6):
    """Trimmed and settled, then the restart latency moves by a whole VCO period in
    standby, as when the chain's first counted edge changes with temperature. The
    refresh at that wake carries a whole slip with the delay kept, and the next
    wake starts within the trim's reach."""
    loop = await cold(dut, params, seed, chan, 0.0, window_phase, after=2e-6)
    if not loop.out("locked"):
        return loop
    vco = 1 / (params.f_ref * (params.n_base + chan))
    reach = 2 * params.trim_step

    async def wake():
        loop.set_pins(standby=1)
        await loop.run(standby)
        loop.set_pins(standby=0)
        locked_at = await loop.run_until(lambda item: item.out("locked"), 20 * RELOCK_LIMIT)
        woken = loop.pin_times["standby"][-1][0]
        await loop.run(1e-6)
        first = [item for item in loop.first_compares if item[0] > woken]
        return (None if locked_at is None else locked_at - woken), (first[0] if first else None)

    # one ordinary wake, so that the codes stand where the refresh keeps them
    await wake()
    settled = codes(loop)

    # the wake a whole period off
    loop.synth.params.restart_latency += periods * vco
    relock, first = await wake()
    expected = (settled[0] + periods, settled[1])
    loop.check("slip_wake_first_wide", first is not None and first[2] and abs(first[1]) > vco / 2,
               "no comparison" if first is None else
               f"first error {first[1] * 1e12:+.1f} ps, wide {int(first[2])}")
    loop.check("slip_wake_whole_slip", codes(loop) == expected and not loop.out("cal_fail"),
               f"slip and trim {settled} to {codes(loop)}, expected {expected}, cal_fail {loop.out('cal_fail')}, "
               + ("no relock" if relock is None else f"relock {relock * 1e9:.0f} ns"))

    # the next wake is back within the trim's reach and refreshes by one code
    slipped = codes(loop)
    relock, first = await wake()
    loop.check("slip_wake_next_error", first is not None and abs(first[1]) <= reach and not first[2],
               "no comparison" if first is None else
               f"first error {first[1] * 1e12:+.1f} ps against {reach * 1e12:.1f} ps, wide {int(first[2])}")
    refresh = [item for item in loop.decisions if item[1] == "refresh"][-1]
    loop.check("slip_wake_next_refresh", codes(loop) == refreshed(*slipped, refresh[2]),
               f"slip and trim {slipped} to {codes(loop)}, expected {refreshed(*slipped, refresh[2])}")
    loop.check("slip_wake_next_relock", relock is not None and relock <= RELOCK_LIMIT,
               "no relock" if relock is None else f"{relock * 1e9:.1f} ns")
    check_decisions(loop, "slip_wake", TRIALS)
    return loop


# ------------------------------------------------------------------------------
# Trim search alone
# ------------------------------------------------------------------------------

class Record:
    def __init__(self):
        self.checks = []

    def check(self, name, passed, detail=""):
        self.checks.append((name, bool(passed), str(detail)))
        return bool(passed)

    def arrays(self):
        return {name: np.zeros(0) for name in ("t", "phase_error", "freq_error_ppm", "vi", "band", "state",
                                               "locked", "lost", "cal_fail", "trim", "slip")}

    def times(self):
        return {}


class SearchBench:
    """trim_search on a 10 ns clock, its inputs set between rising edges."""

    def __init__(self, dut):
        self.dut = dut

    async def tick(self, **levels):
        dut = self.dut
        for name in ("start", "trial", "refresh", "wake", "wide"):
            getattr(dut, name).value = levels.get(name, 0)
        for name in ("early", "override", "override_slip", "override_trim"):
            if name in levels:
                getattr(dut, name).value = levels[name]
        await Timer(5, unit="ns")
        dut.clk.value = 1
        await Timer(5, unit="ns")
        dut.clk.value = 0

    async def wake(self, wide, early):
        """A wake with wide in the given clk80 cycles, then its refresh."""
        for level in wide:
            await self.tick(wake=1, wide=level, early=early)
        await self.tick(wake=1, refresh=1, early=early)
        await self.tick()

    async def override(self, slip, trim):
        await self.tick(override=1, override_slip=slip, override_trim=trim)
        await self.tick(override=0)

    def codes(self):
        return int(self.dut.slip.value), int(self.dut.trim.value)

    def flags(self):
        return int(self.dut.done.value), int(self.dut.at_end.value)


def scripted_early(base, vco, slip, trim, step=6.3e-12):
    """A monotonic restart error: the delay adds trim steps and each slip takes a VCO
    period out."""
    return base + trim * step - slip * vco < 0


async def trim_carry(dut, params, seed):
    """The search against scripted errors, the refresh and its carry, the two global ends
    and the override."""
    record = Record()
    bench = SearchBench(dut)
    dut.clk.value = 0
    for name in ("start", "trial", "refresh", "wake", "wide", "early", "override", "override_slip", "override_trim"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    await Timer(20, unit="ns")
    dut.rst_n.value = 1
    await bench.tick()
    record.check("carry_reset", bench.codes() == (0, 16) and bench.flags() == (1, 0),
                 f"codes {bench.codes()}, done and at_end {bench.flags()}")

    # search: the slip window's largest late slip, then the delay's largest early code
    for base, vco in ((1.855e-9, 100.8e-12), (1.855e-9, 104.17e-12), (1.452e-9, 100.8e-12), (2.503e-9, 100.8e-12),
                      (0.70e-9, 100.8e-12), (3.30e-9, 104.17e-12), (2.00e-9, 104.17e-12)):
        slip = max([k for k in SLIP_WINDOW if not scripted_early(base, vco, k, PARK)], default=SLIP_WINDOW[0])
        trim = max([code for code in range(32) if scripted_early(base, vco, slip, code)], default=0)
        await bench.tick(start=1)
        first = bench.codes()
        trials = []
        while not bench.flags()[0] and len(trials) < 2 * TRIALS:
            trials.append(bench.codes())
            await bench.tick(trial=1, early=int(scripted_early(base, vco, *bench.codes())))
        label = f"{base * 1e9:.3f}_ns_{vco * 1e12:.0f}_ps"
        record.check(f"carry_search_{label}", bench.codes() == (slip, trim) and len(trials) == TRIALS and
                     first == (20, PARK) and trials[4] == (slip, 16),
                     f"{len(trials)} trials {trials}, ends at {bench.codes()}, expected {(slip, trim)}")

    # a search ignores refreshes, and a finished one ignores trials
    await bench.tick(start=1)
    await bench.tick(refresh=1, early=1)
    searching = bench.codes(), bench.flags()
    await bench.override(20, 10)
    await bench.tick(trial=1, early=1)
    record.check("carry_pulses_ignored", searching == ((20, PARK), (0, 0)) and bench.codes() == (20, 10),
                 f"refresh in the search left {searching}, trial when done left {bench.codes()}")

    # refresh and carry
    steps = [((20, 10), 1, (20, 11)), ((20, 10), 0, (20, 9)), ((20, 31), 1, (19, 15)), ((20, 0), 0, (21, 16)),
             ((1, 31), 1, (0, 15)), ((30, 0), 0, (31, 16)), ((0, 31), 0, (0, 30)), ((31, 0), 1, (31, 1)),
             ((0, 31), 1, (0, 31)), ((31, 0), 0, (31, 0))]
    for before, early, after in steps:
        await bench.override(*before)
        await bench.tick(refresh=1, early=early)
        record.check(f"carry_refresh_{before[0]}_{before[1]}_{'early' if early else 'late'}",
                     bench.codes() == after and bench.codes() == refreshed(*before, early),
                     f"{before} to {bench.codes()}, expected {after}")

    # wide in two cycles in a row takes a whole slip, except at the slip's ends
    steps = [((20, 10), 1, (19, 10)), ((20, 10), 0, (21, 10)), ((20, 31), 1, (19, 31)), ((20, 0), 0, (21, 0)),
             ((0, 10), 1, (0, 11)), ((31, 10), 0, (31, 9)), ((0, 31), 1, (0, 31)), ((31, 0), 0, (31, 0))]
    for before, early, after in steps:
        await bench.override(*before)
        await bench.wake((0, 1, 1, 0), early)
        record.check(f"carry_whole_{before[0]}_{before[1]}_{'early' if early else 'late'}",
                     bench.codes() == after and bench.codes() == refreshed(*before, early, whole=True),
                     f"{before} to {bench.codes()}, expected {after}")

    # wide in single cycles, or only before the wake's window, steps the delay
    await bench.override(20, 10)
    await bench.wake((1, 0, 1, 0, 1), 1)
    single = bench.codes()
    await bench.tick(wide=1)
    await bench.tick(wide=1)
    await bench.wake((0,), 1)
    record.check("carry_whole_needs_two_cycles", (single, bench.codes()) == ((20, 11), (20, 12)),
                 f"single cycles gave {single}, wide outside the wake then {bench.codes()}")

    # after two whole slips in a row the next wide wake steps the delay, and the one after slips again
    await bench.override(20, 10)
    seen = []
    for early in (1, 0, 1, 1):
        await bench.wake((1, 1), early)
        seen.append(bench.codes())
    expected = [(19, 10), (20, 10), (20, 11), (19, 11)]
    record.check("carry_whole_limit", seen == expected, f"codes {seen}, expected {expected}")

    # at_end only at the two global ends
    wrong = []
    for slip in range(32):
        for trim in range(32):
            await bench.tick(override=1, override_slip=slip, override_trim=trim)
            if bench.codes() != (slip, trim) or bench.flags()[1] != ((slip, trim) in ((0, 31), (31, 0))):
                wrong.append((slip, trim, bench.flags()[1]))
    record.check("carry_at_end", not wrong, f"{len(wrong)} codes wrong, first {wrong[:3]}")

    # the override holds its codes against every pulse, and they stay when it is cleared
    await bench.tick(override=1, override_slip=5, override_trim=7)
    for pulse in ("start", "trial", "refresh"):
        await bench.tick(**{pulse: 1}, early=1)
    held = bench.codes(), bench.flags()
    await bench.tick(override=0)
    record.check("carry_override", held == ((5, 7), (1, 0)) and bench.codes() == (5, 7),
                 f"under the override {held}, after it {bench.codes()}")
    return record


# ------------------------------------------------------------------------------
# Registry
# ------------------------------------------------------------------------------

CASES = {
    "cold": cold,
    "relock": relock,
    "railed_band": railed_band,
    "out_of_range": out_of_range,
    "dead_pump": dead_pump,
    "flag_low_dead_pump": flag_low_dead_pump,
    "flag_high_cold": flag_high_cold,
    "flag_high_wake": flag_high_wake,
    "trim_end": trim_end,
    "slip": slip,
    "kick": kick,
    "registers": registers,
    "channel_change": channel_change,
    "trim_drift": trim_drift,
    "slip_wake": slip_wake,
    "trim_carry": trim_carry,
}

TOPLEVEL = {"trim_carry": "trim_search"}
