# ------------------------------------------------------------------------------
# flag.py    phase flag threshold behind the loop's edge paths
# ------------------------------------------------------------------------------

import resource
import sys
import time

import numpy as np

from benches import pump, spice
from benches.measure import MeasureError, edges

T_REF      = 1 / 320e6
T_CLOCK    = 4 * T_REF                 # clk80
EDGE       = 30e-12
T_MAX      = 20e-12
T_FIRST    = 1.0e-9
T_REQ      = 0.1e-9
T_ENABLE   = T_FIRST + T_REF / 2       # on a falling reference edge, as the restart cell does
CML_HIGH   = 0.05                      # fb stimulus: a 0.4 V CML swing just below vcc
CML_LOW    = 0.45

STEP       = 5e-12
STEPS      = 17                        # 0 to 80 ps
QUIET      = 10e-12                    # errors up to the static offset must not set the flag
LOUD       = 50e-12                    # errors from here on must set it
TOLERANCE  = STEP                      # compared error against its step
SPREAD     = 1.5e-12                   # calibration errors at one source delay
GUARD      = 50e-12                    # least time between a comparison and a clk80 edge
CALIBRATION_EDGES = 5
TEST_CYCLE = 1                         # clk80 cycle that holds flag_test, counted from the first read
TEST_CYCLES = 4                        # cycles read, after the one that shows the power-up state
TEST_DELAY = 0.3e-9                    # flag_test after clk80, as from a logic flip-flop

PROBES = ["v(ref_pfd)", "v(fb)", "v(clk80)", "v(wide)", "v(pfd_en)"]


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def paired_errors(reference, feedback, since):
    """Compared error fb - ref_pfd and comparison time (the later edge) for every
    ref_pfd edge after since, each paired with its nearest fb edge."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.ndim != 1 or feedback.ndim != 1:
        raise MeasureError("edge lists must be one-dimensional")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(feedback))):
        raise MeasureError("an edge time is not finite")
    reference = reference[reference > since]
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no edges to pair after the PFD enable")
    nearest = np.array([feedback[np.argmin(np.abs(feedback - edge))] for edge in reference])
    errors = nearest - reference
    if np.any(np.abs(errors) > T_REF / 4):
        raise MeasureError("an fb edge lies more than a quarter period from its ref_pfd edge")
    return errors, np.maximum(nearest, reference)


def clock_cycles(times, clock, guard=GUARD):
    """Index of the clk80 cycle (counted from the first rising edge) that holds
    each comparison; fails for one that comes within guard of an edge."""
    times = np.asarray(times, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if clock.ndim != 1 or clock.size < 2 or np.any(np.diff(clock) <= 0):
        raise MeasureError("clk80 needs two or more rising edges in order")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(clock))):
        raise MeasureError("a comparison or clock time is not finite")
    if np.any(times < clock[0]) or np.any(times > clock[-1]):
        raise MeasureError("a comparison lies outside the clk80 edges")
    nearest = np.min(np.abs(times[:, None] - clock[None, :]), axis=1)
    if np.any(nearest < guard):
        raise MeasureError(f"a comparison comes {np.min(nearest) * 1e12:.0f} ps from a clk80 edge")
    return np.searchsorted(clock, times, side="right") - 1


def logic_level(value, high):
    """0 or 1 for a sampled CMOS level; a level between 20 and 80 % of the supply fails."""
    if not np.isfinite(value) or high <= 0:
        raise MeasureError("the sampled level or the supply is not finite and positive")
    if value < 0.2 * high:
        return 0
    if value > 0.8 * high:
        return 1
    raise MeasureError(f"wide sits at {value:.3f} V, between the logic levels")


def least_flagged(errors, flagged):
    """Smallest error magnitude that was flagged, among steps of one sign."""
    errors = np.abs(np.asarray(errors, dtype=float))
    flagged = np.asarray(flagged)
    if errors.ndim != 1 or errors.shape != flagged.shape or errors.size == 0:
        raise MeasureError("errors and decisions differ in length or are empty")
    if not np.all(np.isfinite(errors)) or not np.all(np.isin(flagged, (0, 1))):
        raise MeasureError("an error is not finite or a decision is not 0 or 1")
    if not np.any(flagged == 1):
        raise MeasureError(f"no error up to {np.max(errors) * 1e12:.0f} ps was flagged")
    return float(np.min(errors[flagged == 1]))


def wrong_decisions(errors, flagged, quiet=QUIET, loud=LOUD):
    """Flags raised at errors up to quiet plus flags missed from loud on."""
    errors = np.abs(np.asarray(errors, dtype=float))
    flagged = np.asarray(flagged)
    if errors.ndim != 1 or errors.shape != flagged.shape or errors.size == 0:
        raise MeasureError("errors and decisions differ in length or are empty")
    if not np.all(np.isfinite(errors)) or not np.all(np.isin(flagged, (0, 1))):
        raise MeasureError("an error is not finite or a decision is not 0 or 1")
    if not (np.any(errors <= quiet + 1e-15) and np.any(errors >= loud - 1e-15)):
        raise MeasureError("the steps hold no error on one side of the threshold")
    false_flags = np.count_nonzero((errors <= quiet + 1e-15) & (flagged == 1))
    missed = np.count_nonzero((errors >= loud - 1e-15) & (flagged == 0))
    return int(false_flags + missed)


def flag_test_answer(levels, test_cycle=TEST_CYCLE):
    """test_seen (wide high in the cycle after the test) and the stray cycles,
    in which wide is high anywhere else, from wide read in each clk80 cycle."""
    levels = np.asarray(levels)
    if levels.ndim != 1 or levels.size < test_cycle + 3 or not np.all(np.isin(levels, (0, 1))):
        raise MeasureError("the test run needs a 0 or 1 for every cycle up to two after the test")
    seen = int(levels[test_cycle + 1])
    others = np.delete(levels, test_cycle + 1)
    return {"test_seen": seen, "stray": int(np.count_nonzero(others)), "missed": 1 - seen}


def decisions(cycles, errors, asked, wide, tolerance=TOLERANCE):
    """Flag decision of every clk80 cycle that held one step, from wide in the next.

    cycles, errors and asked are per comparison (clk80 cycle, compared error, error
    asked for); wide maps a cycle to the level read in it. A cycle whose
    comparisons were asked for different errors, a compared error that strays
    from its step by more than tolerance, and steps whose mean compared errors
    do not keep their order, all fail."""
    cycles = np.asarray(cycles)
    errors = np.asarray(errors, dtype=float)
    asked = np.asarray(asked, dtype=float)
    if not (cycles.shape == errors.shape == asked.shape) or cycles.size == 0:
        raise MeasureError("comparisons, errors and steps differ in length or are empty")
    if np.any(np.abs(errors - asked) > tolerance):
        worst = np.max(np.abs(errors - asked))
        raise MeasureError(f"a compared error strays {worst * 1e12:.2f} ps from its step")
    found, means = [], []
    for cycle in np.unique(cycles):
        steps = np.unique(asked[cycles == cycle])
        if steps.size != 1:
            raise MeasureError(f"clk80 cycle {cycle} holds more than one step")
        if cycle + 1 not in wide:
            raise MeasureError(f"wide was not read in the clk80 cycle after cycle {cycle}")
        found.append((float(steps[0]), int(wide[cycle + 1])))
        means.append(float(np.mean(errors[cycles == cycle])))
    order = np.argsort([step for step, _ in found], kind="stable")
    ranked = np.array(means)[order]
    distinct = np.diff(np.array([step for step, _ in found])[order]) > 0
    if np.any(np.diff(ranked)[distinct] <= 0):
        raise MeasureError("the mean compared errors do not rise with their steps")
    return found


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def square_pwl(rising, low, high, period=T_REF):
    """PWL of a square wave with the given rising edges and a half-period high phase."""
    points = [(0.0, low)]
    for start in rising:
        fall = start + period / 2
        points += [(start, low), (start + EDGE, high), (fall, high), (fall + EDGE, low)]
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def source_index(times, first=T_FIRST, period=T_REF):
    """Reference source edge that each ref_pfd edge follows, and the mean delay."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)):
        raise MeasureError("ref_pfd edges must be a finite, non-empty list")
    index = np.floor((times - first) / period).astype(int)
    latency = times - first - index * period
    if np.any(index < 0) or np.ptp(latency) > STEP:
        raise MeasureError("ref_pfd does not follow the reference edges by one fixed delay")
    return index, float(np.mean(latency))


def schedule(enabled, latency, clock, count=STEPS):
    """Signed error to ask for at each reference edge, and which edges are scored.

    From the first whole clk80 cycle after the PFD enable the cycles take the
    steps in turn: 0 to 80 ps with fb leading, one unscored cycle at no error,
    then 0 to 80 ps with fb lagging. The first comparison after a step can
    stray from the next ones, so the unscored cycle takes the 80 ps return of
    fb. clock is the first clk80 rising edge of a run that starts as this
    one does, and latency the delay from a reference edge to ref_pfd."""
    steps = [-STEP * k for k in range(count)] + [None] + [STEP * k for k in range(count)]
    total = int(np.ceil((enabled - T_FIRST) / T_REF)) + 4 * (len(steps) + 3)
    compared = T_FIRST + T_REF * np.arange(total) + latency
    cycle = np.floor((compared - clock) / T_CLOCK).astype(int)
    live = np.flatnonzero(compared > enabled)
    if live.size == 0:
        raise MeasureError("no reference edge follows the PFD enable")
    first = cycle[live[0]] + (1 if live[0] > 0 and cycle[live[0] - 1] == cycle[live[0]] else 0)
    asked = np.zeros(total)
    scored = np.zeros(total, dtype=bool)
    for index, step in enumerate(steps):
        if step is not None:
            asked[cycle == first + index] = step
            scored[cycle == first + index] = True
    return asked, scored


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# fb comes from cml2cmos fed through 50 ohm. In the calibration deck ref_pfd
# comes from the restart cell, and a copy of its two output inverters, fed by a
# source like ref's, drives an equal load beside it. The sweep deck drives the
# PFD from that copy alone, its source delayed by the difference of the two, so
# ref_pfd keeps the restart cell's timing against clk80 while the deck runs
# about six times faster. The pumps and the filter load up, upb, dn and dnb, an
# inverter on each of up and dn stands in for the restart arbiter in the sweep,
# and tspc_div4 makes clk80 from ref as in synth. Current sources at the bias
# cell's levels stand in for its outputs, which carry no edges.

BIAS = {"icml": 100e-6, "icp_p": 100e-6, "icp_i": 100e-6, "ihold": 40e-6}


def driver(source, output, load):
    """The restart cell's ref_pfd output stage, and a copy of the PFD's ref input as load."""
    lines = [f"xdr1n {output}_n {source} 0 0 sg13_lv_nmos w=0.5u l=0.13u",
             f"xdr1p {output}_n {source} vdd vdd sg13_lv_pmos w=1u l=0.13u",
             f"xdr2n {output} {output}_n 0 0 sg13_lv_nmos w=1u l=0.13u",
             f"xdr2p {output} {output}_n vdd vdd sg13_lv_pmos w=2u l=0.13u",
             f"xcw_{output} {output} 0 cparasitic c=5f"]
    if load:
        lines += [f"xldn {output}_l {output} 0 0 sg13_lv_nmos w=0.5u l=0.13u",
                  f"xldp {output}_l {output} vdd vdd sg13_lv_pmos w=1u l=0.13u"]
    return "\n".join(lines)


def body(corner, name, delays, shift, stop, calibration):
    vdd, vcc = corner.vdd, corner.vcc
    rising = T_FIRST + T_REF * np.arange(len(delays))
    high, low = vcc - CML_HIGH, vcc - CML_LOW
    bias = "\n".join(f"i{port} vcc {port} {current:g}" for port, current in BIAS.items())
    trim = "\n".join(f"vt{k} t{k} 0 {vdd if (16 >> k) & 1 else 0}" for k in range(5))
    if calibration:
        reference = f"""vreq reqs 0 pwl(0 0 {T_REQ:.3e} 0 {T_REQ + 50e-12:.3e} {vdd})
rreq reqs req 1k
{trim}
xrst ref req t0 t1 t2 t3 t4 up dn start div_rst released early ref_pfd vdd vdd 0 restart
vref_copy refcs 0 pwl({square_pwl(rising, 0.0, vdd)})
rref_copy refcs refc 50
{driver("refc", "ref_copy", True)}"""
    else:
        reference = f"""vref_pfd refds 0 pwl({square_pwl(rising + shift, 0.0, vdd)})
rref_pfd refds refd 50
{driver("refd", "ref_pfd", False)}
xaun upa up 0 0 sg13_lv_nmos w=1u l=0.13u
xaup upa up vdd vdd sg13_lv_pmos w=1u l=0.13u
xadn dna dn 0 0 sg13_lv_nmos w=1u l=0.13u
xadp dna dn vdd vdd sg13_lv_pmos w=1u l=0.13u"""
    probes = PROBES + (["v(ref_copy)"] if calibration else [])
    return f"""
* supplies, bias and vref
vdd vdds 0 {vdd}
rdd vdds vdd 0.1
vcc vccs 0 {vcc}
rcc vccs vcc 0.1
{bias}
vvref vref 0 0.6

* reference through 50 ohm
vref_in refs 0 pwl({square_pwl(rising, 0.0, vdd)})
rref_in refs ref 50
{reference}

* divider output through 50 ohm into cml2cmos
vfbp fbps 0 pwl({square_pwl(rising + delays, low, high)})
vfbn fbns 0 pwl({square_pwl(rising + delays, high, low)})
rfbp fbps in_p 50
rfbn fbns in_n 50
xcml in_p in_n fb icml vcc vdd 0 cml2cmos
xfbq fb 0 fbclk vdd 0 tspc_div4

* PFD enabled on a falling reference edge through 1 kohm, pumps and filter
ven ens 0 pwl(0 0 {T_ENABLE:.6e} 0 {T_ENABLE + 50e-12:.6e} {vdd})
ren ens pfd_en 1k
vhold hold 0 0
vpre precharge 0 0
xpfd ref_pfd fb pfd_en up upb dn dnb vdd 0 pfd
{pump.pumps(1.0).replace(" en ", " pfd_en ")}
xflt vp vref vi 0 filter

* phase flag, clk80 and the logic's synchroniser input
xrefq ref 0 clk80 vdd 0 tspc_div4
vflag_test flag_test 0 0
xflag up dn clk80 flag_test wide vdd 0 phase_flag
xwn wideb wide 0 0 sg13_lv_nmos w=0.5u l=0.13u
xwp wideb wide vdd vdd sg13_lv_pmos w=1u l=0.13u

.ic v(vi)=0.6
.control
save {" ".join(probes)}
tran 1p {stop:.6e} 0 {T_MAX:.1e}
wrdata {name}.txt {" ".join(probes)}
.endc
"""


def load_deck(corner, name, stop):
    """The phase flag alone, up and then dn driven from sources through one rise and fall each."""
    vdd = corner.vdd
    up = f"pwl(0 0 1n 0 {1e-9 + EDGE:.4e} {vdd} 2n {vdd} {2e-9 + EDGE:.4e} 0)"
    dn = f"pwl(0 0 3n 0 {3e-9 + EDGE:.4e} {vdd} 4n {vdd} {4e-9 + EDGE:.4e} 0)"
    return f"""
vdd vdd 0 {vdd}
vup up 0 {up}
vdn dn 0 {dn}
vclk clk80 0 0
vflag_test flag_test 0 0
xflag up dn clk80 flag_test wide vdd 0 phase_flag
.control
save i(vup) i(vdn)
tran 0.5p {stop:.4e} 0 2p
wrdata {name}.txt i(vup) i(vdn)
.endc
"""


def charge(t, current, start, stop):
    """Charge that a source delivers between start and stop, by the trapezoidal rule."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape or t.size < 2 or not np.all(np.isfinite(current)):
        raise MeasureError("time and current differ in shape or hold a value that is not finite")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("the charge window lies outside the trace")
    inside = (t > start) & (t < stop)
    grid = np.concatenate([[start], t[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, t, current), grid))


def input_load(corner):
    """Capacitance that the phase flag adds to up and to dn, from the charge of a whole rise."""
    name = "flag_load"
    spice.run(corner, name, spice.deck(corner, f"phase flag input load at {corner.name}",
                                       load_deck(corner, name, 5e-9)))
    t, up, dn = spice.columns(corner.folder / f"{name}.txt", 2)
    # a source delivering current reads negative
    return {"up": -charge(t, up, 0.9e-9, 1.9e-9) / corner.vdd,
            "dn": -charge(t, dn, 2.9e-9, 3.9e-9) / corner.vdd}


def self_test_deck(corner, name, stop):
    """The phase flag on an idle PFD, with flag_test held for one clk80 cycle."""
    vdd = corner.vdd
    rising = T_FIRST + T_REF * np.arange(int((stop - T_FIRST) / T_REF))
    clock = T_FIRST + T_CLOCK * np.arange(TEST_CYCLES + 1)
    start, end = clock[TEST_CYCLE + 1] + TEST_DELAY, clock[TEST_CYCLE + 2] + TEST_DELAY
    test = f"pwl(0 0 {start:.6e} 0 {start + EDGE:.6e} {vdd} {end:.6e} {vdd} {end + EDGE:.6e} 0)"
    return f"""
vdd vdd 0 {vdd}
vref ref_pfd 0 pwl({square_pwl(rising, 0.0, vdd)})
vfb fb 0 pwl({square_pwl(rising, 0.0, vdd)})
ven pfd_en 0 0
xpfd ref_pfd fb pfd_en up upb dn dnb vdd 0 pfd
vclk clk80 0 pwl({square_pwl(clock, 0.0, vdd, T_CLOCK)})
vflag_test flag_test 0 {test}
xflag up dn clk80 flag_test wide vdd 0 phase_flag
xwn wideb wide 0 0 sg13_lv_nmos w=0.5u l=0.13u
xwp wideb wide vdd vdd sg13_lv_pmos w=1u l=0.13u
.control
save v(wide) v(clk80) v(up) v(dn)
tran 1p {stop:.4e} 0 {T_MAX:.1e}
wrdata {name}.txt v(wide) v(clk80) v(up) v(dn)
.endc
"""


def self_test(corner):
    """wide read in the middle of each clk80 cycle of the test deck but the first,
    which shows the latch as the operating point left it."""
    name = "flag_test"
    stop = T_FIRST + T_CLOCK * (TEST_CYCLES + 1)
    spice.run(corner, name, spice.deck(corner, f"phase flag self-test at {corner.name}",
                                       self_test_deck(corner, name, stop)))
    t, wide, clk80, up, dn = spice.columns(corner.folder / f"{name}.txt", 4)
    if np.max(up) > 0.2 * corner.vdd or np.max(dn) > 0.2 * corner.vdd:
        raise MeasureError("the disabled PFD drove up or dn during the self-test")
    clock = edges(t, clk80, corner.vdd / 2)
    if clock.size != TEST_CYCLES + 1:
        raise MeasureError(f"the self-test saw {clock.size} clk80 edges, not {TEST_CYCLES + 1}")
    middles = clock[1:] + T_CLOCK / 2
    return [logic_level(float(np.interp(middle, t, wide)), corner.vdd) for middle in middles]


def simulate(corner, name, delays, shift=0.0, calibration=False):
    stop = T_FIRST + T_REF * (len(delays) + 0.5)
    stop = float(np.ceil(stop / T_MAX - 1e-6)) * T_MAX
    text = spice.deck(corner, f"phase flag {name} at {corner.name}",
                      body(corner, name, delays, shift, stop, calibration))
    spice.run(corner, name, text)
    count = len(PROBES) + (1 if calibration else 0)
    t, ref_pfd, fb, clk80, wide, pfd_en, *more = spice.columns(corner.folder / f"{name}.txt", count)
    level = corner.vdd / 2
    enabled = edges(t, pfd_en, level)
    if enabled.size == 0:
        raise MeasureError(f"{name}: pfd_en never rose")
    found = {"t": t, "wide": wide, "enabled": float(enabled[0]),
             "ref_pfd": edges(t, ref_pfd, level), "fb": edges(t, fb, level), "clk80": edges(t, clk80, level)}
    if calibration:
        found["ref_copy"] = edges(t, more[0], level)
    return found


# ------------------------------------------------------------------------------
# Bench steps
# ------------------------------------------------------------------------------

def calibrate(corner):
    """fb source delay that puts fb on ref_pfd, the delay of ref_pfd after its
    reference edge, the shift of the sweep's ref_pfd source, the PFD enable and
    the first clk80 edge."""
    found = simulate(corner, "flag_calibration", np.zeros(CALIBRATION_EDGES), calibration=True)
    errors, _ = paired_errors(found["ref_pfd"], found["fb"], found["enabled"])
    if np.ptp(errors) > SPREAD:
        raise MeasureError(f"the calibration's compared error spreads by {np.ptp(errors) * 1e12:.2f} ps")
    _, restart = source_index(found["ref_pfd"][found["ref_pfd"] > found["enabled"]])
    _, copy = source_index(found["ref_copy"][found["ref_copy"] > found["enabled"]])
    if found["clk80"].size == 0:
        raise MeasureError("clk80 never rose in the calibration run")
    return {"delay": -float(np.median(errors)), "restart": restart, "shift": restart - copy,
            "enabled": found["enabled"], "clock": float(found["clk80"][0])}


def read_sweep(found, asked, scored, high):
    """Decisions of a sweep run from its edges and wide; asked is the signed error
    asked for at each reference edge and scored marks those that count. Returns
    the decisions, the largest miss of a compared error from its step and the
    least time from a clk80 edge to a comparison."""
    clock = found["clk80"]
    ref_pfd = found["ref_pfd"][found["ref_pfd"] > found["enabled"]]
    ref_pfd = ref_pfd[ref_pfd < clock[-1] - GUARD]
    errors, times = paired_errors(ref_pfd, found["fb"], found["enabled"])
    index, _ = source_index(ref_pfd)
    if np.any(index >= asked.size) or np.count_nonzero(scored[index]) != np.count_nonzero(scored):
        raise MeasureError("the run's comparisons do not cover every step")
    asked, scored = asked[index], scored[index]
    cycles = clock_cycles(times, clock)
    mixed = set(cycles[scored]) & set(cycles[~scored])
    if mixed:
        raise MeasureError(f"clk80 cycle {min(mixed)} holds scored and unscored comparisons")

    wide = {}
    for cycle in range(int(np.max(cycles[scored])) + 2):
        middle = clock[cycle] + T_CLOCK / 2
        if middle < found["t"][-1]:
            wide[cycle] = logic_level(float(np.interp(middle, found["t"], found["wide"])), high)
    miss = float(np.max(np.abs(errors[scored] - asked[scored])))
    guard = float(np.min(np.abs(times[:, None] - clock[None, :])))
    return decisions(cycles[scored], errors[scored], asked[scored], wide), miss, guard


def sweep(corner, count=STEPS):
    """Every step of both signs in one run; returns the decisions and the run's checks."""
    calibration = calibrate(corner)
    asked, scored = schedule(calibration["enabled"], calibration["restart"], calibration["clock"], count)
    found = simulate(corner, "flag_sweep", calibration["delay"] + asked, calibration["shift"])
    found_decisions, miss, guard = read_sweep(found, asked, scored, corner.vdd)
    return found_decisions, {"path_delay": calibration["delay"], "latency": calibration["restart"],
                             "spread": miss, "guard": guard}


def split(found):
    """The decisions of the leading and the lagging steps, each with its zero step."""
    lead = [(error, flag) for error, flag in found if error <= 0]
    lag = [(error, flag) for error, flag in found if error >= 0]
    return lead, lag


def measured_thresholds(corner, count=STEPS):
    """Least flagged compared error with fb leading and with fb lagging, in seconds,
    from the flag bench's own decks in corner.folder, stepped count times from 0 ps."""
    lead, lag = split(sweep(corner, count)[0])
    return {"lead": least_flagged(*zip(*lead)), "lag": least_flagged(*zip(*lag))}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def figures(found, test_levels):
    """Thresholds of each sign, the 50 ps and 0 ps verdicts, the self-test and the
    wrong decisions, which count a missed test and a stray wide in the test run."""
    lead, lag = split(found)
    errors = np.array([error for error, _ in found])
    flags = np.array([flag for _, flag in found])
    at_50 = flags[np.abs(np.abs(errors) - LOUD) < 1e-15]
    at_0 = flags[np.abs(errors) < 1e-15]
    if at_50.size != 2 or at_0.size == 0:
        raise MeasureError("the steps hold no 50 ps error of each sign or no zero error")
    test = flag_test_answer(test_levels)
    return {"threshold_lead_ps": least_flagged(*zip(*lead)) * 1e12,
            "threshold_lag_ps": least_flagged(*zip(*lag)) * 1e12,
            "flagged_50ps": int(np.all(at_50 == 1)),
            "flagged_0ps": int(np.any(at_0 == 1)),
            "test_seen": test["test_seen"],
            "test_stray_cycles": test["stray"],
            "wrong_decisions": wrong_decisions(errors, flags) + test["missed"] + test["stray"]}


def main():
    began = time.monotonic()
    corner = spice.Corner()
    load = input_load(corner)
    test_levels = self_test(corner)
    print(f"# self-test: wide {' '.join(str(level) for level in test_levels)} by clk80 cycle", file=sys.stderr)
    found, checks = sweep(corner)
    for error, flag in found:
        print(f"# error {error * 1e12:+.0f} ps: wide {flag}", file=sys.stderr)
    print(f"load_up_ff = {load['up'] * 1e15:.2f}")
    print(f"load_dn_ff = {load['dn'] * 1e15:.2f}")
    print(f"path_delay_ps = {checks['path_delay'] * 1e12:.2f}")
    print(f"ref_pfd_delay_ps = {checks['latency'] * 1e12:.2f}")
    print(f"error_miss_ps = {checks['spread'] * 1e12:.3f}")
    print(f"clock_guard_ns = {checks['guard'] * 1e9:.3f}")
    for name, value in figures(found, test_levels).items():
        print(f"{name} = {value:.1f}" if name.startswith("threshold") else f"{name} = {value}")
    print(f"run_minutes = {(time.monotonic() - began) / 60:.2f}")
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError) as problem:
        print(f"flag bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
