# ------------------------------------------------------------------------------
# arbiter.py    sense of the restart arbiter on transistors
# ------------------------------------------------------------------------------

import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import pump, spice
from benches.measure import MeasureError, edges

T_REF      = 1 / 320e6
EDGE       = 30e-12                # reference and fb source edges
T_MAX      = 5e-12                 # as the lock decks; edges take their own finer steps
T_FIRST    = 0.5e-9                # first rising reference edge
T_REQ      = 1.0e-9                # request, half a nanosecond after a reference edge as from clk80
CML_HIGH   = 0.05                  # fb source: the divider's 0.4 V CML swing below vcc
CML_LOW    = 0.45
FB_GUESS   = 0.3e-9                # fb source edge after the reference edge, placement deck
FB_CYCLES  = 2
SETTLE     = 1.0e-9                # compared edges to the start of the early sample
# A case within a picosecond of the decision point leaves the mutex near balance,
# and at ss_125 early settled 1.07 ns after the edges; the logic samples it
# clk80 cycles later.
POINT_SETTLE = 3.0e-9
SAMPLE     = 1.0e-9
PLACEMENT  = 2e-12                 # allowed miss of a placed fb edge at the PFD
# A placed 20 ps case lands up to PLACEMENT from its aim, so the counted
# offset sits that far below it; a case at 19.99 ps still counts.
COUNTED    = 20e-12 - PLACEMENT
BRACKETS   = (1e-12, 1e-12, 2e-12, 4e-12)   # half-widths of the cases tried about each estimate
WORKERS    = 2

# offsets of the first fb edge against the decision point at the PFD's inputs; negative leads
CASES = {"fb_lead_20ps": -20e-12, "fb_lag_20ps": 20e-12}

# up_q and dn_q are the arbiter's latches, set by the first up and dn pulses
PROBES = ["v(ref)", "v(ref_pfd)", "v(fb)", "v(pfd_en)", "v(early)", "v(xrst.up_q)", "v(xrst.dn_q)"]


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def first_comparison(ref_pfd, feedback, enable):
    """ref_pfd and fb edges of the first comparison after pfd_en rises: the first
    ref_pfd edge after the enable and the fb edge nearest to it."""
    ref_pfd = np.asarray(ref_pfd, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if not (np.all(np.isfinite(ref_pfd)) and np.all(np.isfinite(feedback)) and np.isfinite(enable)):
        raise MeasureError("an edge time is not finite")
    compared = ref_pfd[ref_pfd > enable]
    later = feedback[feedback > enable]
    if compared.size == 0 or later.size == 0:
        raise MeasureError("no ref_pfd or fb edge after pfd_en")
    if abs(later[0] - compared[0]) >= T_REF / 2:
        raise MeasureError(f"the first fb edge after pfd_en is {(later[0] - compared[0]) * 1e9:.3f} ns "
                           "from ref_pfd, more than half a reference period")
    return float(compared[0]), float(later[0])


def decision(t, early, since, length, vdd):
    """Level of early over a window after since, as 0 or 1; a level that is not settled fails."""
    t = np.asarray(t, dtype=float)
    early = np.asarray(early, dtype=float)
    if t.shape != early.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(early))):
        raise MeasureError("early is missing, garbled or of another length than time")
    window = (t >= since) & (t <= since + length)
    if np.count_nonzero(window) < 5:
        raise MeasureError(f"too few early samples after {since:.4g} s")
    level = early[window]
    if np.all(level > 0.8 * vdd):
        return 1
    if np.all(level < 0.2 * vdd):
        return 0
    raise MeasureError(f"early is not settled: {level.min():.3f} to {level.max():.3f} V")


def sense_errors(results, point, counted=COUNTED):
    """Decisions against the defined sense (early = 1 when fb led the decision point)
    among the cases whose offset from that point is at least counted."""
    if not results:
        raise MeasureError("no arbiter decision to count")
    if not np.isfinite(point):
        raise MeasureError("the decision point is not finite")
    wrong = 0
    for name, (offset, early) in results.items():
        if early not in (0, 1) or not np.isfinite(offset) or offset == point:
            raise MeasureError(f"case {name} has no usable offset or decision")
        if abs(offset - point) >= counted:
            wrong += int(early != int(offset < point))
    return wrong


def latch_balance(offset, up_set, down_set):
    """Offset at which the up and dn latches would be set at the same instant, from the
    times they were set in one case: each latch follows its own PFD input by a fixed
    delay, whatever the other does, until the mutex between them decides."""
    if not np.all(np.isfinite([offset, up_set, down_set])):
        raise MeasureError("a latch time or the offset is not finite")
    return float(offset + up_set - down_set)


def balance_root(cases):
    """Offset at which a case's latch balance equals its own offset, from the line through
    two cases given as (offset, balance). The balance moves a little with the offset,
    because the loaded up and dn edges couple, so one case far from the point misses it."""
    if len(cases) != 2:
        raise MeasureError(f"the balance line needs two cases, not {len(cases)}")
    (first, first_balance), (second, second_balance) = cases
    if not np.all(np.isfinite([first, first_balance, second, second_balance])) or first == second:
        raise MeasureError("the balance line needs two finite cases at different offsets")
    slope = ((second_balance - second) - (first_balance - first)) / (second - first)
    # the balance itself would have to move as fast as the offset to leave this range
    if not -2 < slope < -0.5:
        raise MeasureError(f"the latch balance moves {slope + 1:+.2f} ps a ps of offset, out of reason")
    return float(first - (first_balance - first) / slope)


def decision_point(decisions):
    """Offset at which early changes, the middle of the two nearest cases that decide
    differently, and the half-width of that bracket. decisions holds (offset, early)."""
    found = sorted((float(offset), early) for offset, early in decisions)
    if len(found) < 2 or any(early not in (0, 1) or not np.isfinite(offset) for offset, early in found):
        raise MeasureError("a decision point needs two or more finite cases decided 0 or 1")
    changes = [k for k in range(len(found) - 1) if found[k][1] != found[k + 1][1]]
    if not changes:
        raise MeasureError("early is the same at every offset tried")
    if len(changes) > 1:
        raise MeasureError("early changes more than once over the offsets tried")
    low, high = found[changes[0]][0], found[changes[0] + 1][0]
    return (low + high) / 2, (high - low) / 2


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def feedback_pwl(first, high, low):
    """One CML side: low until first, then a square wave of the reference period."""
    points = [(0.0, low)]
    for k in range(FB_CYCLES):
        rise = first + k * T_REF - EDGE / 2
        fall = rise + T_REF / 2
        points += [(rise, low), (rise + EDGE, high), (fall, high), (fall + EDGE, low)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def body(corner, name, fb_edge, settle=SETTLE):
    vdd, vcc = corner.vdd, corner.vcc
    width = T_REF / 2 - EDGE
    high, low = vcc - CML_HIGH, vcc - CML_LOW
    trim = "\n".join(f"vt{k} t{k} 0 {vdd if (16 >> k) & 1 else 0}" for k in range(5))
    stop = fb_edge + settle + SAMPLE

    # icml feeds cml2cmos here, so its dummy load goes
    supplies = "\n".join(line for line in pump.supplies(corner).splitlines() if line != "rload_icml icml 0 5k")
    return supplies + f"""
* reference through 50 ohm, request through 1 kohm
vref_in refs 0 pulse(0 {vdd} {T_FIRST - EDGE / 2:.6e} {EDGE} {EDGE} {width:.6e} {T_REF:.6e})
rref_in refs ref 50
vreq reqs 0 pwl(0 0 {T_REQ:.6e} 0 {T_REQ + 50e-12:.6e} {vdd})
rreq reqs req 1k
{trim}

* divider output through 50 ohm into cml2cmos
vfbp fbps 0 pwl({feedback_pwl(fb_edge, high, low)})
vfbn fbns 0 pwl({feedback_pwl(fb_edge, low, high)})
rfbp fbps in_p 50
rfbn fbns in_n 50

* loop cells as in the synthesizer
ven en 0 {vdd}
vhold hold 0 0
vpre precharge 0 0
xrst ref req t0 t1 t2 t3 t4 up dn start div_rst pfd_en early ref_pfd vdd vdd 0 restart
xcml in_p in_n fb icml vcc vdd 0 cml2cmos
xfbq fb div_rst fbclk vdd 0 tspc_div4
xpfd ref_pfd fb pfd_en up upb dn dnb vdd 0 pfd
{pump.pumps(1.0)}
xflt vp vref vi 0 filter

* the logic's input on early, a unit inverter
xmp_load early_n early vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xmn_load early_n early 0   0   sg13_lv_nmos w=0.74u l=0.13u
.ic v(vi)=0.6
.control
save {" ".join(PROBES)}
tran 1p {stop:.6e} 0 {T_MAX:.1e}
wrdata {name}.txt {" ".join(PROBES)}
.endc
"""


def run_case(corner, name, fb_edge, settle=SETTLE):
    """One release with the first fb source edge at fb_edge; edges at the PFD and early."""
    spice.run(corner, name, spice.deck(corner, f"arbiter {name} at {corner.name}", body(corner, name, fb_edge, settle)))
    t, ref, ref_pfd, fb, enable, early, up_latch, down_latch = spice.columns(corner.folder / f"{name}.txt",
                                                                             len(PROBES))
    level = corner.vdd / 2
    rises = edges(t, enable, level)
    if rises.size == 0:
        raise MeasureError(f"pfd_en never rose in {name}")
    compared, first = first_comparison(edges(t, ref_pfd, level), edges(t, fb, level), rises[0])
    sets = [edges(t, latch, level) for latch in (up_latch, down_latch)]
    if any(found[found > rises[0]].size == 0 for found in sets):
        raise MeasureError(f"an arbiter latch was never set in {name}")
    up_set, down_set = (float(found[found > rises[0]][0]) for found in sets)
    return {"ref_pfd": compared, "fb": first, "offset": first - compared,
            "balance": latch_balance(first - compared, up_set, down_set),
            "early": decision(t, early, max(compared, first) + settle, SAMPLE, corner.vdd)}


def placed_cases(corner, placed, aims, prefix, settle=SETTLE):
    """Cases with the first fb edge at each aimed offset from the placement's ref_pfd edge,
    two at a time; each must land within PLACEMENT of its aim."""
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = {name: pool.submit(run_case, corner, f"{prefix}{name}", placed["ref_pfd"] + offset - placed["delay"],
                                  settle) for name, offset in aims.items()}
    found = {name: job.result() for name, job in jobs.items()}
    for name, offset in aims.items():
        if abs(found[name]["offset"] - offset) > PLACEMENT:
            raise MeasureError(f"{name}: fb reached the PFD {found[name]['offset'] * 1e12:.2f} ps from ref_pfd, "
                               f"aimed at {offset * 1e12:.2f} ps")
    return found


def placement(corner, prefix=""):
    """The compared ref_pfd edge, the delay from the fb source to the PFD pin, and the
    latch estimate of the decision point, after the same static history as every case."""
    guess = T_FIRST + 4 * T_REF + FB_GUESS
    placed = run_case(corner, f"{prefix}placement", guess)
    return placed | {"delay": placed["fb"] - guess}


def measure_point(corner, placed, prefix=""):
    """Decision point of the arbiter and its bracket: a pair of cases about the latch
    estimate, and while early is the same at both, a new pair about the root of their
    balance line."""
    estimate = placed["balance"]
    for attempt, width in enumerate(BRACKETS):
        aims = {"low": estimate - width, "high": estimate + width}
        found = placed_cases(corner, placed, aims, f"{prefix}point{attempt}_", POINT_SETTLE)
        decisions = [(case["offset"], case["early"]) for case in found.values()]
        if decisions[0][1] != decisions[1][1]:
            point, half = decision_point(decisions)
            return point, half, found
        estimate = balance_root([(case["offset"], case["balance"]) for case in found.values()])
    raise MeasureError(f"early did not change between a pair of cases in {len(BRACKETS)} rounds; "
                       f"last estimate {estimate * 1e12:+.2f} ps")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    began = time.monotonic()
    corner = spice.Corner()

    # placement and decision point
    placed = placement(corner)
    print(f"ref_pfd_edge_ns = {placed['ref_pfd'] * 1e9:.4f}")
    print(f"fb_path_delay_ps = {placed['delay'] * 1e12:.2f}")
    print(f"offset_placement_ps = {placed['offset'] * 1e12:.2f}")
    print(f"latch_estimate_ps = {placed['balance'] * 1e12:.2f}")
    point, half, bracket = measure_point(corner, placed)
    for name, found in bracket.items():
        print(f"offset_point_{name} = {found['offset'] * 1e12:.2f}")
        print(f"early_point_{name} = {found['early']}")
    print(f"decision_point_ps = {point * 1e12:.2f}")
    print(f"decision_bracket_ps = {half * 1e12:.2f}")

    # sense 20 ps either side of the decision point
    found = placed_cases(corner, placed, {name: point + offset for name, offset in CASES.items()}, "")
    results = {}
    for name in CASES:
        results[name] = (found[name]["offset"], found[name]["early"])
        print(f"offset_{name} = {(found[name]['offset'] - point) * 1e12:.2f}")
        print(f"early_{name} = {found[name]['early']}")

    print(f"sense_errors = {sense_errors(results, point)}")
    print(f"run_minutes = {(time.monotonic() - began) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError) as problem:
        print(f"arbiter bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
