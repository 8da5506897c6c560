# ------------------------------------------------------------------------------
# restart.py    standby and wake of the whole core on transistors
# ------------------------------------------------------------------------------

import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import loop, spice, wake_order
from benches.measure import MeasureError, edges, frequency, window_mean

T_REF = loop.T_REF
N = loop.N
EDGE = 30e-12
RAMP = 50e-12                      # control edges, as in the loop bench
T_MAX = 2e-12                      # run and wake decks, about 50 steps a VCO cycle
T_MAX_QUIET = 20e-12               # wake decks while the clamp holds the tank
QUIET_UNTIL = 2e-9                 # before the releasing edge, where the 2 ps part begins
T_MAX_STANDBY = 200e-9
C_INTEGRAL = 15e-12
STANDBY = 100e-6
FIT_FROM = 20e-6                   # hold drift is fitted from here to the end of standby

# The first deck starts at the operating point with every block on, enters
# standby at once and settles there. Two identical wake decks follow, 100 us of
# standby apart, so the two run windows share their history (self-heating,
# varactor bias) and differ only by what standby did to the held charge.
T_SETTLE = 5e-6
T_ENTRY_SETTLE = 0.5e-9            # clk80 edge that enters standby in the settle deck
T_REF_SETTLE = 0.2e-9

# Wake decks follow pll_seq's own order, read from the RTL in Icarus, on a clk80
# grid of four reference periods. The request is synchronised on two reference
# edges and released on the third, about 34 ns after wake in today's order. In
# the two open wakes the reference then stays high, so pfd_en never rises and
# the VCO runs open loop on the held vi. The closed wake keeps a 320 MHz
# reference running, so the PFD compares from the first edge after the release.
T_CLK80 = 4 * T_REF
CLK80_DELAY = 0.5e-9               # reference edge to the logic's controls at the core
T_WAKE_EDGE = 1.0e-9               # reference edge of the clk80 edge that enters WAKE
T_WAKE_RUNNING = 8.5e-9            # the same in the closed wake, after two running cycles
LEAD = 2.7e-9                      # release edge to window start: flip-flop delay and 2 ns of start
WINDOW = 4e-9
T_HOLD_AFTER = 0.3e-9              # window end to the clk80 edge that enters standby
T_QUIET = 2e-9                     # last standby change to the end of the deck
PRIORITY = 0                       # niceness of the bench and its ngspice runs
COMPARISONS = 5                    # 20 would double the closed wake; the loop bench covers settling
PULSE_CLEAR = 0.8e-9               # later edge of a comparison to the end of its pump pulses
BEFORE = 0.5e-9                    # vi and vp are read over this time before the first comparison

PROBES = ["v(ref)", "v(xs.start)", "v(xs.fb)", "v(xs.clk_p)", "v(xs.clk_n)", "v(vi)", "v(vp)", "v(xs.vref)",
          "v(xs.xcpi.po)", "v(xs.xcpi.dump)", "v(en_rf)", "v(hold)"]
CLOSED_PROBES = ["v(ref)", "v(xs.start)", "v(xs.fb)", "v(xs.ref_pfd)", "v(xs.pfd_en)", "v(vi)", "v(vp)"]
STANDBY_PROBES = ["v(vi)", "v(xs.xcpi.po)", "i(vcc)", "i(vdd)"]
SUPPLY_FROM = 90e-6                # standby supply currents are averaged from here
COIL_INSIDE = "xs.xcoil."

# fixed port voltages near each block's input, for the bias wake deck
BIAS_LOADS = {"ivco": 1.0, "idiv1": 1.0, "idiv2": 1.0, "idiv3": 1.0, "idiv4": 1.0, "icml": 1.0,
              "iout": 1.0, "icp_p": 0.6, "icp_i": 0.6, "ictl": 0.55, "ihold": 0.55}
RF_GROUP = ["ivco", "idiv1", "idiv2", "idiv3", "idiv4", "icml", "iout", "icp_p", "icp_i"]
CORE_GROUP = ["ictl", "ihold"]
BIAS_WAKE = 50e-9
BIAS_STOP = 2.05e-6
BIAS_T_MAX = 0.1e-9


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError(f"time and value differ in shape or are too short ({t.shape}, {v.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the series holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not rise through the series")
    return t, v


def frequency_error_ppm(before, after):
    """Frequency of the edges after standby against those before it, in ppm."""
    return (frequency(after) / frequency(before) - 1) * 1e6


def frequency_drift(times):
    """Change of frequency from the first to the second half of a run of edges,
    in ppm a nanosecond between the centres of the halves."""
    times = np.asarray(times, dtype=float)
    half = times.size // 2
    if half < 3:
        raise MeasureError(f"a drift needs six edges or more, got {times.size}")
    first, second = times[:half + 1], times[half:]
    spacing = (second[0] + second[-1] - first[0] - first[-1]) / 2
    return (frequency(second) / frequency(first) - 1) * 1e6 / (spacing * 1e9)


def drift(t, v, start):
    """Least-squares slope of v from start to the end of the series, a second."""
    t, v = _series(t, v)
    keep = t >= start
    if np.count_nonzero(keep) < 10 or t[-1] - start <= 0:
        raise MeasureError(f"too few points after {start:.4g} s to fit a drift")
    slope, _ = np.polyfit(t[keep] - start, v[keep], 1)
    return float(slope)


def releasing_edge(reference, release, period=T_REF):
    """The reference edge that released the restart: the last one before the release,
    which must follow it by less than half a period."""
    reference = np.asarray(reference, dtype=float)
    earlier = reference[reference < release]
    if earlier.size == 0 or release - earlier[-1] >= period / 2:
        raise MeasureError(f"no reference edge within half a period before the release at {release:.4g} s")
    return float(earlier[-1])


def restart_latency(edge, release, feedback, vco_period, count=N):
    """First feedback edge after the release, less the releasing reference edge and
    count VCO periods: the restart's phase error against a loop that had never stopped."""
    feedback = np.asarray(feedback, dtype=float)
    if vco_period <= 0 or not np.isfinite(vco_period):
        raise MeasureError("the VCO period must be positive")
    later = feedback[feedback > release]
    if later.size == 0:
        raise MeasureError("no divider edge after the release")
    if later[0] - edge > 2 * count * vco_period:
        raise MeasureError(f"the first divider edge comes {(later[0] - edge) * 1e9:.3f} ns after the release edge")
    return float(later[0] - edge - count * vco_period)


def settling_time(t, v, since, final, tolerance=0.01):
    """Time from since to the last sample that lies outside final by more than tolerance."""
    t, v = _series(t, v)
    if final == 0 or not np.isfinite(final):
        raise MeasureError("the final value must be finite and non-zero")
    outside = np.flatnonzero((t >= since) & (np.abs(v - final) > tolerance * abs(final)))
    return float(t[outside[-1]] - since) if outside.size else 0.0


def comparisons(ref_pfd, feedback, enable, count):
    """The first count comparisons after pfd_en rises as (ref_pfd, fb) pairs, the k-th
    ref_pfd edge after the enable with the k-th fb edge after it."""
    ref_pfd = np.asarray(ref_pfd, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if not (np.all(np.isfinite(ref_pfd)) and np.all(np.isfinite(feedback)) and np.isfinite(enable)):
        raise MeasureError("an edge time is not finite")
    compared = ref_pfd[ref_pfd > enable][:count]
    later = feedback[feedback > enable][:count]
    if compared.size < count or later.size < count:
        raise MeasureError(f"{count} comparisons after pfd_en needed, found {min(compared.size, later.size)}")
    pairs = np.column_stack([compared, later])
    if np.any(np.abs(later - compared) >= T_REF):
        raise MeasureError("a fb edge is a reference period or more from its ref_pfd edge")
    return pairs


def change_over(t, v, pairs, count):
    """Change of v from just before the first comparison to the quiet part of the
    cycle after comparison count (one-based); pairs must hold one more comparison."""
    pairs = np.asarray(pairs, dtype=float)
    if pairs.ndim != 2 or pairs.shape[0] <= count or count < 1:
        raise MeasureError(f"{count} comparisons and the next one are needed")
    first = pairs[0].min()
    quiet, following = pairs[count - 1].max() + PULSE_CLEAR, pairs[count].min() - 0.1e-9
    if following - quiet < 0.3e-9:
        raise MeasureError("no quiet time after the last comparison")
    return window_mean(t, v, quiet, following) - window_mean(t, v, first - BEFORE, first - 0.1e-9)


def slowest(values):
    """Name and value of the largest entry."""
    if not values:
        raise MeasureError("nothing to compare")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def control_pwl(initial, changes, high):
    """PWL of a logic control from its initial level and (time, level) changes."""
    points, level = [(0.0, initial)], initial
    for when, new in sorted(changes):
        points += [(when, level), (when + RAMP, new)]
        level = new
    return " ".join(f"{t:.6e} {v * high:g}" for t, v in points)


def placed(initial, changes, at):
    """Controls for the deck: each pin's level before the clk80 edge at time at,
    and its changes on that edge and those after it."""
    if set(initial) != set(changes):
        raise MeasureError("the order's levels and changes name different pins")
    return {pin: (initial[pin], [(at + CLK80_DELAY + cycle * T_CLK80, level) for cycle, level in changes[pin]])
            for pin in initial}


def final_levels(initial, changes):
    return {pin: (changes[pin][-1][1] if changes[pin] else level) for pin, level in initial.items()}


def joined(controls, initial, changes, at):
    """controls followed by a second order from the clk80 edge at time at. A pin whose
    level differs from the second order's first level is set one clk80 cycle earlier."""
    later = placed(initial, changes, at)
    merged = {}
    for pin, (level, moves) in controls.items():
        if pin not in later:
            raise MeasureError(f"{pin} is missing from the standby entry order")
        reached = moves[-1][1] if moves else level
        step = [(at + CLK80_DELAY - T_CLK80, initial[pin])] if reached != initial[pin] else []
        merged[pin] = (level, moves + step + later[pin][1])
    return merged


def last_change(controls):
    times = [when for _, moves in controls.values() for when, _ in moves]
    if not times:
        raise MeasureError("no control changes")
    return max(times)


def reference_held(rising, high, start_high=False):
    """PWL of a reference that pulses at each rising edge and stays high after the last."""
    level = high if start_high else 0.0
    points = [(0.0, level)]
    if start_high:
        fall = rising[0] - T_REF / 2
        points += [(fall, high), (fall + EDGE, 0.0)]
    for k, start in enumerate(rising):
        points += [(start, 0.0), (start + EDGE, high)]
        if k + 1 < len(rising):
            fall = start + T_REF / 2
            points += [(fall, high), (fall + EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def pwl_since(text, since):
    """The PWL text as seen from time since, which becomes its zero. The level at since
    is interpolated, so a ramp cut there continues exactly."""
    if since <= 0:
        return text
    values = [float(value) for value in text.split()]
    times, levels = values[0::2], values[1::2]
    if len(times) != len(levels) or not times or any(b < a for a, b in zip(times, times[1:])):
        raise MeasureError("a PWL needs pairs of time and level with times that never fall")
    points = [(0.0, float(np.interp(since, times, levels)))]
    points += [(when - since, level) for when, level in zip(times, levels) if when > since]
    return " ".join(f"{when:.6e} {level:g}" for when, level in points)


def spliced(first, second):
    """Two traces of one run, the second starting on the last point of the first."""
    if set(first) != set(second):
        raise MeasureError("the two traces hold different probes")
    if second["t"].size < 2 or second["t"][1] <= first["t"][-1]:
        raise MeasureError("the second trace does not follow the first")
    return {name: np.concatenate([first[name], second[name][1:]]) for name in first}


def body(corner, band, controls, reference, initial, probes, stop, t_max, options="", since=0.0):
    bits = {f"b{k}": (band >> k) & 1 for k in range(5)}
    trim = {f"t{k}": (16 >> k) & 1 for k in range(5)}
    fixed = bits | trim | {"n0": 1, **{f"k{bit}": 0 for bit in range(5)}, "flag_test": 0}
    lines = ["* supplies", "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}", "", "* controls through 1 kohm"]
    for name, level in fixed.items():
        lines += [f"v{name} {name}_s 0 {level * corner.vdd:g}", f"r{name} {name}_s {name} 1k"]
    for name, (level, changes) in controls.items():
        lines += [f"v{name} {name}_s 0 pwl({pwl_since(control_pwl(level, changes, corner.vdd), since)})",
                  f"r{name} {name}_s {name} 1k"]
    lines += ["", "* reference through 50 ohm", f"vref ref_s 0 pwl({pwl_since(reference, since)})",
              "rref ref_s ref 50", "", "* LO load", "rlo lo_p lo_n 100", "",
              "xs ref en_bias en_rf en_vco en_out en_cp hold precharge req t0 t1 t2 t3 t4",
              "+ b0 b1 b2 b3 b4 n0 k0 k1 k2 k3 k4 lo_p lo_n vp vi low high early wide flag_test fbclk clk80 vcc vdd 0 synth",
              *initial, options, "",
              ".control", "option klu", "save " + " ".join(probes),
              f"tran 1p {stop - since:.6e} 0 {t_max:.3e}",
              "wrdata trace.txt " + " ".join(probes), "wrnodev state.txt", ".endc"]
    return "\n".join(lines)


def carried_state(path):
    """The .ic lines of a finished deck's last point, less the coil's inner nodes: an
    inductor between two forced nodes has no defined current at the operating point."""
    lines = []
    for line in path.read_text().splitlines():
        found = re.match(r"\s*\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)", line, re.I)
        if found and not found.group(1).lower().startswith(COIL_INSIDE):
            lines.append(f".ic v({found.group(1)})={found.group(2)}")
    if len(lines) < 100:
        raise spice.SimulationError(f"{path} carries only {len(lines)} node voltages")
    return lines


def simulate(corner, name, band, controls, reference, initial, probes, stop, t_max, options="", since=0.0):
    text = spice.deck(corner, f"restart {name} at {corner.name}",
                      body(corner, band, controls, reference, initial, probes, stop, t_max, options, since),
                      loop.parents(corner))
    spice.run(corner, name, text)
    t, *trace = spice.columns(corner.folder / "trace.txt", len(probes))
    (corner.folder / "trace.txt").rename(corner.folder / f"{name}.txt")
    (corner.folder / "state.txt").rename(corner.folder / f"{name}_state.txt")
    return dict(zip(["t"] + [label(probe) for probe in probes], [np.asarray(t) + since, *trace])), \
        carried_state(corner.folder / f"{name}_state.txt")


def label(probe):
    """Short name of a probe: v(xs.xcpi.po) is po, i(vcc) is i_vcc."""
    name = probe[2:-1].split(".")[-1]
    return f"i_{name}" if probe.startswith("i(") else name


# ------------------------------------------------------------------------------
# Run, standby and wake
# ------------------------------------------------------------------------------

def open_loop(corner, trace, release_edge):
    """Release, the edge paired with it, VCO edges in the window and the first fb edges."""
    t = trace["t"]
    release = edges(t, trace["start"], corner.vdd / 2)
    release = release[release > release_edge]
    if release.size == 0:
        raise MeasureError("the restart never released the oscillator")
    reference = edges(t, trace["ref"], corner.vdd / 2)
    edge = releasing_edge(reference, release[0])
    start, stop = release_edge + LEAD, release_edge + LEAD + WINDOW
    vco = edges(t, trace["clk_p"] - trace["clk_n"], 0.0)
    found = {"release": release[0], "edge": edge, "vco": vco[(vco > start) & (vco < stop)],
             "fb": edges(t, trace["fb"], corner.vdd / 2)}
    found["latency"] = restart_latency(edge, release[0], found["fb"], 1 / frequency(found["vco"]))
    for name in ("vi", "vp", "vref"):
        found[name] = window_mean(t, trace[name], start, stop)
    found["dump"] = window_mean(t, trace["dump"] - trace["vi"], start, stop)
    return found


def settle_deck(corner, band, vi, entry):
    """From the operating point with every block on into standby, long enough to settle."""
    controls = placed(*entry, T_ENTRY_SETTLE)
    # req is held at its standby level, because with req high the restart cell's
    # latches left the operating point undefined and Newton failed at tt
    controls["req"] = (final_levels(*entry)["req"], [])
    reference = f"0 0 {T_REF_SETTLE:.4e} 0 {T_REF_SETTLE + EDGE:.4e} {corner.vdd:g}"
    initial = [f".ic v(vi)={vi:.6f}"]
    _, state = simulate(corner, "settle", band, controls, reference, initial, STANDBY_PROBES, T_SETTLE,
                        T_MAX_STANDBY)
    return state


def standby_deck(corner, band, state, length, entry):
    controls = {pin: (level, []) for pin, level in final_levels(*entry).items()}
    # vi drifts by a few uV a microsecond, so the tolerances are tight, and gmin is
    # lowered so that its shunts add no picoamperes to the hold node
    options = ".options reltol=1e-5 vntol=1e-9 abstol=1e-15 gmin=1e-15"
    reference = f"0 {corner.vdd:g} {length:.6e} {corner.vdd:g}"
    return simulate(corner, "standby", band, controls, reference, state, STANDBY_PROBES, length,
                    T_MAX_STANDBY, options)


def release_time(wake, at):
    """Reference edge that releases the restart: the third after the request's clk80 edge."""
    return at + wake_order.first_change(wake[1], "req", 1) * T_CLK80 + 3 * T_REF


def wake_deck(corner, band, state, name, wake, entry=None):
    """Wake, restart and open-loop run window; then, if an entry order is given, standby again.
    With the reference held there are no clk80 edges, so the standby entry edge is
    placed just after the window."""
    controls = placed(*wake, T_WAKE_EDGE)
    released = release_time(wake, T_WAKE_EDGE)
    rising = released - T_REF * np.arange(3)[::-1]
    stop = released + LEAD + WINDOW + T_HOLD_AFTER
    standby_from = None
    if entry:
        controls = joined(controls, *entry, stop)
        standby_from = last_change(controls) + RAMP / 2
        stop = last_change(controls) + RAMP + T_QUIET
    reference = reference_held(rising, corner.vdd, start_high=True)

    # The clamp holds the tank still until the release, so the 2 ps step that
    # the running tank needs starts shortly before the releasing edge. The quiet
    # part ends on a whole step, as a run that ends between two largest steps
    # can fail on its final point.
    quiet_until = np.floor((released - QUIET_UNTIL) / T_MAX_QUIET) * T_MAX_QUIET
    quiet, state = simulate(corner, f"{name}_quiet", band, controls, reference, state, PROBES, quiet_until,
                            T_MAX_QUIET)
    trace, state = simulate(corner, name, band, controls, reference, state, PROBES, stop, T_MAX,
                            since=quiet_until)
    return spliced(quiet, trace), state, released, standby_from


def closed_wake_deck(corner, band, state, wake):
    """Wake with a running reference, through the first comparisons of the loop."""
    controls = placed(*wake, T_WAKE_RUNNING)
    released = release_time(wake, T_WAKE_RUNNING)
    stop = released + (COMPARISONS + 1) * T_REF + 1.2e-9
    rising = T_WAKE_RUNNING + T_REF * np.arange(-2, int((stop - T_WAKE_RUNNING) / T_REF) + 2)
    trace, _ = simulate(corner, "wake_closed", band, controls, reference_held(rising, corner.vdd, start_high=True),
                        state, CLOSED_PROBES, stop, T_MAX)
    return trace


def closed_loop(corner, trace):
    """First compared error and the change of vi and vp over the first comparisons."""
    t, level = trace["t"], corner.vdd / 2
    enable = edges(t, trace["pfd_en"], level)
    if enable.size == 0:
        raise MeasureError("pfd_en never rose in the closed wake")
    pairs = comparisons(edges(t, trace["ref_pfd"], level), edges(t, trace["fb"], level), enable[0],
                        COMPARISONS + 1)
    return {"first": pairs[0, 1] - pairs[0, 0], "last": pairs[COMPARISONS - 1, 1] - pairs[COMPARISONS - 1, 0],
            "vi": change_over(t, trace["vi"], pairs, COMPARISONS), "vp": change_over(t, trace["vp"], pairs, COMPARISONS)}


# ------------------------------------------------------------------------------
# Bias wake
# ------------------------------------------------------------------------------

def bias_wake(corner):
    """Settling of the bias currents into fixed loads after en_rf, from the standby state."""
    lines = ["vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}", "ven en_s 0 {vdd}", "ren en_s en 1k",
             f"vrf rf_s 0 pwl(0 0 {BIAS_WAKE:.4e} 0 {BIAS_WAKE + RAMP:.4e} {corner.vdd:g})", "rrf rf_s en_rf 1k",
             "xls_bias en en_h vdd vcc 0 lvlshift", "xls_rf en_rf en_rf_h vdd vcc 0 lvlshift",
             "xb en_h en_rf_h vbg vref " + " ".join(BIAS_LOADS) + " vcc vdd 0 bias"]
    # 200 ohm in each load keeps trapezoidal ringing out of the source currents
    for name, level in BIAS_LOADS.items():
        lines += [f"v{name} {name}_l 0 {level:g}", f"r{name} {name} {name}_l 200"]
    probes = ["v(vref)"] + [f"i(v{name})" for name in BIAS_LOADS]
    lines += [".control", "save " + " ".join(probes), f"tran 20p {BIAS_STOP:.4e} 0 {BIAS_T_MAX:.1e}",
              "wrdata bias.txt " + " ".join(probes), ".endc"]
    spice.run(corner, "bias_wake", spice.deck(corner, f"bias wake at {corner.name}", "\n".join(lines)))
    t, vref, *currents = spice.columns(corner.folder / "bias.txt", len(probes))
    currents = dict(zip(BIAS_LOADS, currents))
    before = (t > BIAS_WAKE - 20e-9) & (t < BIAS_WAKE)
    figures = {}
    for name in RF_GROUP:
        figures[f"settle_{name}_ns"] = settling_time(t, currents[name], BIAS_WAKE, currents[name][-1]) * 1e9
    for name in CORE_GROUP:
        level = np.mean(currents[name][before])
        figures[f"wake_{name}_pct"] = float(np.max(np.abs(currents[name][t > BIAS_WAKE] / level - 1))) * 100
    level = np.mean(vref[before])
    figures["wake_vref_mv"] = float(np.max(np.abs(vref[t > BIAS_WAKE] - level))) * 1e3
    return figures


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    # The bench keeps its share of a loaded machine at the ordinary level,
    # because the model and loop benches are the longest chains of a whole
    # sign-off run and take more where they are allowed to.
    try:
        os.nice(PRIORITY)
    except PermissionError:
        print("# restart bench: priority left as it was", file=sys.stderr)

    began = time.monotonic()
    corner = spice.Corner()
    figures = bias_wake(corner)
    _, settle = slowest({name: value for name, value in figures.items() if name.startswith("settle_")})

    rows = wake_order.cycles(wake_order.simulate(corner.folder))
    entry, wake = wake_order.order(rows, entering=True), wake_order.order(rows, entering=False)

    band, vi = loop.GUESS.get(corner.name, (12, 0.6))
    state = settle_deck(corner, band, vi, entry)
    first, state, first_edge, standby_from = wake_deck(corner, band, state, "wake1", wake, entry)
    woken_at = T_WAKE_EDGE + CLK80_DELAY
    rest, state = standby_deck(corner, band, state, STANDBY - (first["t"][-1] - standby_from) - woken_at, entry)

    # the second open wake and the closed wake start from the same standby state;
    # the closed wake costs a third of the bench, so CI leaves it to make restart-wake
    closing_too = os.environ.get("RESTART_CLOSED_WAKE") == "1"
    with ThreadPoolExecutor(2) as pool:
        opened = pool.submit(wake_deck, corner, band, state, "wake2", wake)
        closing = pool.submit(closed_wake_deck, corner, band, state, wake) if closing_too else None
        second, _, second_edge, _ = opened.result()
        closed_trace = closing.result() if closing else None

    before = open_loop(corner, first, first_edge)
    after = open_loop(corner, second, second_edge)
    t = second["t"]
    woken = edges(t, second["en_rf"], corner.vdd / 2)[0]
    released = edges(t, second["hold"], corner.vdd / 2, "fall")[0]
    held = (released - 1.0e-9, released - 0.1e-9)
    supply = rest["t"] > rest["t"][-1] - (STANDBY - SUPPLY_FROM)
    power = -(np.mean(rest["i_vcc"][supply]) * corner.vcc + np.mean(rest["i_vdd"][supply]) * corner.vdd)

    for pin in ("en_cp", "hold", "req", "en_vco"):
        for name, (_, changes) in (("wake", wake), ("standby", entry)):
            if changes[pin]:
                print(f"{name}_{pin}_clk80 = {changes[pin][0][0]}")
    print(f"band = {band}")
    print(f"preset_vi = {vi:.4f}")
    print(f"f_run_ghz = {frequency(before['vco']) / 1e9:.6f}")
    print(f"freq_error_ppm = {frequency_error_ppm(before['vco'], after['vco']):.2f}")
    print(f"wake_drift_ppm_per_ns = {frequency_drift(after['vco']):.2f}")
    print(f"restart_latency_ps = {after['latency'] * 1e12:.2f}")
    print(f"latency_shift_ps = {(after['latency'] - before['latency']) * 1e12:.2f}")
    print(f"wake_to_release_ns = {(after['release'] - woken) * 1e9:.3f}")
    print(f"hold_leakage_pa = {drift(rest['t'], rest['vi'], FIT_FROM) * C_INTEGRAL * 1e12:.2f}")
    print(f"vi_step_mv = {(after['vi'] - before['vi']) * 1e3:.4f}")
    print(f"vi_release_mv = {(window_mean(t, second['vi'], released + 0.5e-9, released + 1.5e-9) - window_mean(t, second['vi'], *held)) * 1e3:.4f}")
    print(f"dump_offset_mv = {window_mean(t, second['po'] - second['vi'], *held) * 1e3:.2f}")
    print(f"dump_wake_mv = {after['dump'] * 1e3:.2f}")
    print(f"vp_step_mv = {(after['vp'] - before['vp']) * 1e3:.4f}")
    print(f"vref_step_mv = {(after['vref'] - before['vref']) * 1e3:.4f}")
    print(f"standby_power_mw = {power * 1e3:.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"bias_settle_ns = {settle:.3f}")

    if closed_trace is not None:
        closed = closed_loop(corner, closed_trace)
        print(f"first_compared_error_ps = {closed['first'] * 1e12:.2f}")
        print(f"compared_error_{COMPARISONS}_ps = {closed['last'] * 1e12:.2f}")
        print(f"vi_change_{COMPARISONS}_mv = {closed['vi'] * 1e3:.3f}")
        print(f"vp_change_{COMPARISONS}_mv = {closed['vp'] * 1e3:.3f}")
    print(f"run_minutes = {(time.monotonic() - began) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError) as problem:
        print(f"restart bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
