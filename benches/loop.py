# ------------------------------------------------------------------------------
# loop.py    whole transistor loop, 20 ps phase step at 9.92 GHz
# ------------------------------------------------------------------------------

import re
import sys
import time

import numpy as np

from benches import spice
from benches.measure import MeasureError, edges, error_ratio, frequency, phase_errors

F_REF = 320e6
T_REF = 1 / F_REF
N = 31
F_TARGET = N * F_REF
STEP = 20e-12
T_MAX = 2e-12                      # about 50 steps a VCO cycle
T_REQ = 0.1e-9
T_FIRST_EDGE = 0.2e-9
EDGE = 30e-12
# first band and vi of the preset search, from the bank ends of each corner
GUESS = {"tt": (12, 0.591), "ss_125": (8, 0.57), "ff_m40": (17, 0.57)}
BAND_STEP_HZ = 65e6
PRESET_PPM = 200
CALIBRATION_RUNS = 6
SETTLE = 2e-9
WINDOW = 4e-9
CYCLES = 40
PARENTS = ["circuits/synth.spice", "circuits/divchain.spice"]
PROBES = ["v(ref)", "v(xs.ref_pfd)", "v(xs.fb)", "v(xs.start)", "v(xs.clk_p)", "v(xs.clk_n)",
          "v(vi)", "v(vp)"]


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def reference_pwl(rising, high, stop):
    """PWL points of a square reference with the given rising edges."""
    points = [(0.0, 0.0)]
    for start, following in zip(rising, list(rising[1:]) + [None]):
        # A stretched cycle keeps its high phase long, so the falling edge that
        # enables the PFD always comes half a period before the compared edge.
        fall = start + T_REF / 2 if following is None else max(start + T_REF / 2, following - T_REF / 2)
        points += [(start, 0.0), (start + EDGE, high), (fall, high), (fall + EDGE, 0.0)]
    points.append((stop, 0.0 if points[-1][1] == 0.0 else high))
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


# ------------------------------------------------------------------------------
# Divider state at the operating point
# ------------------------------------------------------------------------------
# The whole deck finds no operating point unaided: Newton, gmin and source
# stepping and the transient operating point all end in NaN inside the divider
# chain, which sits in reset with most of its pairs off. The chain and cml2cmos
# alone, held in reset, do converge. Their node voltages are given to the whole
# deck as .ic, which holds them during the operating point and lets them go at
# the first step. The chain is in reset until the restart, so the release
# moves nothing that matters.

def divider_state(corner):
    if "circuits/divchain.spice" not in parents(corner):
        return []
    lines = ["vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}", "vclkp clk_p 0 1.6", "vclkn clk_n 0 1.6"]
    lines += [f"v{name} {name} 0 {{vdd}}" for name in ("p0", "p1", "p2", "p3", "rst")]
    lines += [f"i{k} vcc ib{k} 100u" for k in range(1, 6)]
    lines += ["xdiv clk_p clk_n p0 p1 p2 p3 rst fb_p fb_n ib1 ib2 ib3 ib4 vcc 0 divchain",
              "xcml fb_p fb_n fb ib5 vcc vdd 0 cml2cmos",
              ".control", "op", "print all", ".endc"]
    text = spice.deck(corner, f"divider operating point at {corner.name}", "\n".join(lines), parents(corner))
    log = spice.run(corner, "divider_op", text)
    state = {}
    for name, value in re.findall(r"(?m)^(xdiv\.[^\s#=]+|xcml\.[^\s#=]+)\s*=\s*([-+0-9.eE]+)\s*$", log):
        state[name.lower()] = float(value)
    if len(state) < 50:
        raise spice.SimulationError(f"the divider operating point gave only {len(state)} node voltages")
    return [f".ic v(xs.{name})={value:.6g}" for name, value in sorted(state.items())]


def body(corner, band, vi, rising, stop, pumps, state):
    bits = [(band >> k) & 1 for k in range(5)]
    trim = [(16 >> k) & 1 for k in range(5)]
    logic = {f"b{k}": bits[k] for k in range(5)} | {f"t{k}": trim[k] for k in range(5)}
    logic |= {"n0": 1, "en_bias": 1, "en_rf": 1, "en_vco": 1, "en_out": 1, "en_cp": int(pumps),
              "hold": 0, "precharge": 0}
    lines = ["* supplies", "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}", "", "* controls through 1 kohm"]
    for name, level in logic.items():
        lines += [f"v{name} {name}_s 0 {level * corner.vdd:g}", f"r{name} {name}_s {name} 1k"]
    lines += [f"vreq req_s 0 pwl(0 0 {T_REQ:.3e} 0 {T_REQ + 50e-12:.3e} {corner.vdd:g})", "rreq req_s req 1k",
              "", "* reference through 50 ohm",
              f"vref ref_s 0 pwl({reference_pwl(rising, corner.vdd, stop)})", "rref ref_s ref 50",
              "", "* LO load", "rlo lo_p lo_n 100", "",
              "xs ref en_bias en_rf en_vco en_out en_cp hold precharge req t0 t1 t2 t3 t4",
              "+ b0 b1 b2 b3 b4 n0 lo_p lo_n vp vi low high early fbclk clk80 vcc vdd 0 synth",
              f".ic v(vi)={vi:.6f}", *state, "",
              ".control", f"tran 1p {stop:.4e} 0 {T_MAX:.1e}",
              "wrdata trace.txt " + " ".join(PROBES), ".endc"]
    return "\n".join(lines)


def parents(corner):
    """Parent netlists that the cells do not define already (the behavioural set does)."""
    defined = corner.netlist.read_text().lower()
    return [path for path in PARENTS
            if f".subckt {path.rsplit('/', 1)[1].split('.')[0]} " not in defined]


def run(corner, name, band, vi, rising, stop, pumps):
    if not hasattr(corner, "divider_state"):
        corner.divider_state = divider_state(corner)
    text = spice.deck(corner, f"loop {name} at {corner.name}", body(corner, band, vi, rising, stop, pumps,
                                                                      corner.divider_state),
                      parents(corner))
    spice.run(corner, name, text)
    trace = spice.columns(corner.folder / "trace.txt", len(PROBES))
    (corner.folder / "trace.txt").rename(corner.folder / f"{name}.txt")
    return dict(zip(["t"] + [p[2:-1].replace("xs.", "") for p in PROBES], trace))


# ------------------------------------------------------------------------------
# Open-loop preset
# ------------------------------------------------------------------------------

def free_running(corner, name, band, vi):
    """Open-loop frequency after the restart, and the edges the closed run will share."""
    stop = T_FIRST_EDGE + 3 * T_REF + SETTLE + WINDOW
    rising = T_FIRST_EDGE + T_REF * np.arange(int(stop / T_REF) + 1)
    trace = run(corner, name, band, vi, rising, stop, pumps=False)
    t = trace["t"]
    release = edges(t, trace["start"], corner.vdd / 2)
    if release.size == 0:
        raise MeasureError("the restart never released the oscillator")
    release = release[0]
    window = (t > release + SETTLE)
    vco = edges(t[window], (trace["clk_p"] - trace["clk_n"])[window], 0.0)
    return {"f": frequency(vco), "release": release, "rising": rising,
            "fb": edges(t, trace["fb"], corner.vdd / 2), "ref_pfd": edges(t, trace["ref_pfd"], corner.vdd / 2),
            "ref": edges(t, trace["ref"], corner.vdd / 2)}


def preset(corner):
    """Band and vi at which the deck, at its own step, runs within PRESET_PPM of 9.92 GHz."""
    (band, vi), runs = GUESS.get(corner.name, (12, 0.6)), []
    for count in range(CALIBRATION_RUNS):
        result = free_running(corner, f"preset{count}", band, vi)
        runs.append((band, vi, result))
        error = result["f"] - F_TARGET
        print(f"# preset run {count}: band {band}, vi {vi:.4f} V, {result['f'] / 1e9:.6f} GHz", file=sys.stderr)
        if abs(error) / F_TARGET * 1e6 <= PRESET_PPM:
            return band, vi, result
        same = [(v, r["f"]) for b, v, r in runs if b == band]
        if len(same) >= 2:
            (v1, f1), (v2, f2) = same[-2], same[-1]
            gain = (f2 - f1) / (v2 - v1)
        else:
            gain = 500e6
        target = vi - error / gain
        if abs(error) > BAND_STEP_HZ / 2 and not 0.42 < target < 0.78:
            band += int(round(error / BAND_STEP_HZ))
            band = min(max(band, 0), 31)
            vi = 0.6
        else:
            vi = min(max(target, 0.40), 0.80)
    raise MeasureError(f"preset not within {PRESET_PPM} ppm after {CALIBRATION_RUNS} runs")


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def closed_loop(corner, band, vi, open_run):
    """Reference edges after the restart placed so that the first compared fb edge lags by STEP."""
    release_edge = open_run["rising"][open_run["rising"] <= open_run["release"]][-1]
    # delay from the source's edge start to the PFD input crossing
    starts = open_run["rising"]
    paired = [edge - starts[starts < edge][-1] for edge in open_run["ref_pfd"][:4]]
    delay = float(np.median(paired))
    # The first shifted edge comes at least a whole period after the release
    # edge, so the reference cycle that holds the release is never shortened.
    earliest = release_edge + T_REF + STEP + delay
    fb = open_run["fb"][open_run["fb"] > earliest]
    if fb.size == 0:
        raise MeasureError("no fb edge after the restart in the open-loop run")
    first = fb[0] - STEP - delay
    rising = np.concatenate([open_run["rising"][open_run["rising"] <= release_edge],
                             first + T_REF * np.arange(CYCLES + 2)])
    stop = rising[-1] + 0.6e-9
    trace = run(corner, "closed", band, vi, rising, stop, pumps=True)
    t = trace["t"]
    reference = edges(t, trace["ref_pfd"], corner.vdd / 2)
    reference = reference[reference > first]
    feedback = edges(t, trace["fb"], corner.vdd / 2)
    feedback = feedback[feedback > first - T_REF / 2]
    return phase_errors(reference, feedback)


def main():
    began = time.monotonic()
    corner = spice.Corner()
    band, vi, open_run = preset(corner)
    errors = closed_loop(corner, band, vi, open_run)
    np.savetxt(corner.folder / "phase_error.txt", errors * 1e12, fmt="%.4f", header="phase error by cycle, ps")
    print(f"preset_band = {band}")
    print(f"preset_vi = {vi:.4f}")
    print(f"preset_ppm = {(open_run['f'] / F_TARGET - 1) * 1e6:.1f}")
    print(f"first_error_ps = {errors[0] * 1e12:.3f}")
    print(f"settled_error_ps = {float(np.mean(errors[CYCLES - 5:CYCLES])) * 1e12:.3f}")
    print(f"err_ratio = {error_ratio(errors, STEP):.4f}")
    print(f"run_minutes = {(time.monotonic() - began) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError) as problem:
        print(f"loop bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
