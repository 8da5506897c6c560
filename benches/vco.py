# ------------------------------------------------------------------------------
# vco.py    VCO band sweep, gains, divider range and LO swing
# ------------------------------------------------------------------------------

import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches.measure import MeasureError, edges, frequency
from benches.spice import ROOT, Corner, SimulationError, cells_in, columns, deck, run

# Trapezoidal integration at 0.85 ps, at least 100 steps a cycle up to 11.7 GHz
# (band 0 reaches 11.4 GHz at ff_m40). On band 11 at vi = 0.60 V (10.01 GHz, tt)
# the tank ran 180 ppm slower at 0.9 ps than at 0.5 ps, and 243 ppm slower at
# 1.0 ps. With the error going as the step squared, the figures here read about
# 230 ppm (2.3 MHz) low. No correction is applied.
STEP        = 0.85e-12
BAND_STOP   = 2.2e-9
TARGET_STOP = 2.8e-9
WINDOW      = 0.7e-9
CHAIN_STOP  = 14e-9
CHAIN_FROM  = 2.5e-9

VI_LOW, VI_HIGH = 0.40, 0.80
VP_CENTRE       = 0.60
TARGETS         = {"9600": 9.60e9, "9920": 9.92e9}
CODES           = range(32)
RATIO           = 31

DIVCHAIN = ROOT / "circuits" / "divchain.spice"
OP_METHODS = {}


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Measurement helpers
# ------------------------------------------------------------------------------

def window_frequency(t, v, window=WINDOW):
    """Mean frequency of the differential rising zero crossings in the last window."""
    found = edges(t, v, 0.0, "rise")
    found = found[found > t[-1] - window]
    return frequency(found)


def vi_for(target, lower, upper):
    """Integral voltage at which a band reaches target, by linear interpolation of
    its two ends, or None when the band does not reach it."""
    if not lower < upper:
        raise MeasureError(f"band ends are not rising with vi ({lower:.4g}, {upper:.4g})")
    if not lower <= target <= upper:
        return None
    return VI_LOW + (target - lower) / (upper - lower) * (VI_HIGH - VI_LOW)


def nearest_band(table, target):
    """The band code whose interpolated vi for target lies nearest mid-range."""
    centre = (VI_LOW + VI_HIGH) / 2
    best = None
    for code, (lower, upper) in table.items():
        vi = vi_for(target, lower, upper)
        if vi is not None and (best is None or abs(vi - centre) < abs(best[1] - centre)):
            best = (code, vi)
    if best is None:
        raise MeasureError(f"no band reaches {target / 1e9:.3f} GHz")
    return best


def overlap_min(table):
    """Least overlap of bands adjacent in code, as a share of the narrower band."""
    codes = sorted(table)
    if len(codes) < 2:
        raise MeasureError("the band table needs two bands or more")
    shares = []
    for code, other in zip(codes, codes[1:]):
        (low_a, high_a), (low_b, high_b) = table[code], table[other]
        narrower = min(high_a - low_a, high_b - low_b)
        if narrower <= 0:
            raise MeasureError(f"band {code} or {other} has no integral span")
        shared = min(high_a, high_b) - max(low_a, low_b)
        shares.append(max(shared, 0.0) / narrower * 100)
    return min(shares)


def solve_vi(points, target):
    """vi reaching target and the slope there, from a quadratic through three points."""
    vi = np.array([p[0] for p in points])
    freq = np.array([p[1] for p in points])
    if vi.size != 3 or np.any(np.diff(freq) <= 0):
        raise MeasureError("three points rising with vi are needed")
    fit = np.polyfit(vi, freq, 2)
    roots = np.roots(fit - np.array([0, 0, target]))
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots >= vi[0] - 0.05) & (roots <= vi[-1] + 0.05)]
    if roots.size != 1:
        raise MeasureError(f"{target / 1e9:.3f} GHz is not reached between {vi[0]:.3f} and {vi[-1]:.3f} V")
    solution = float(roots[0])
    return solution, float(np.polyval(np.polyder(fit), solution))


def range_percent(vi):
    """vi as a share of the integral range, in percent."""
    return (vi - VI_LOW) / (VI_HIGH - VI_LOW) * 100


def gain(f_low, f_high, span):
    """Tuning gain from two frequencies taken a control span apart, low side first."""
    if span <= 0:
        raise MeasureError("the control span must be positive")
    return (f_high - f_low) / span


def peak_to_peak(t, v, window):
    """Peak-to-peak of v over the last window of the trace."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.size != v.size or t.size < 2 or not np.all(np.isfinite(v)):
        raise MeasureError("the trace is empty, misshapen or not finite")
    late = v[t > t[-1] - window]
    if late.size < 2:
        raise MeasureError("the window holds fewer than two points")
    return float(late.max() - late.min())


def op_method(log):
    """How ngspice reached the operating point, from its log; fails when it did not."""
    text = log.lower()
    if "operating point could not" in text or "dc solution failed" in text:
        raise MeasureError("the operating point was not found")
    for method in ("dynamic gmin stepping", "true gmin stepping", "source stepping", "transient op"):
        if f"{method} completed" in text or f"{method} finished successfully" in text:
            return method
    if "gmin stepping" in text or "source stepping" in text or "circuit:" not in text:
        raise MeasureError("the log names no converged operating point")
    return "newton"


def division_counts(t, clock, divided):
    """VCO rising edges between successive rising edges of the divided output."""
    clock_edges = edges(t, clock, 0.0, "rise")
    divided_edges = edges(t, divided, 0.0, "rise")
    if divided_edges.size < 2:
        raise MeasureError("the divided output has fewer than two rising edges")
    return [int(np.count_nonzero((clock_edges >= start) & (clock_edges < stop)))
            for start, stop in zip(divided_edges, divided_edges[1:])]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def testbench(corner, code, vi, vp, chain, stop, step=STEP):
    """Deck body: VCO with coil, bias, outbuf into 100 ohm and its divider load."""
    cells = cells_in(corner.netlist)
    bits = "\n".join(f"vb{k} b{k}s 0 {corner.vdd if code >> k & 1 else 0}\nrb{k} b{k}s b{k} 100"
                     for k in range(5))
    if "bias" in cells:
        bias = ("xbias vcc vcc vbg vref ivco idiv1 idiv2 idiv3 idiv4 icml iout icp_p icp_i ictl ihold vcc vdd 0 bias\n"
                + "\n".join(f"rload_{name} {name} 0 5k" for name in ("icml", "icp_p", "icp_i", "ictl", "ihold")))
    else:
        bias = "\n".join(f"i{name} vcc {name} {amps}" for name, amps in
                         (("ivco", "200u"), ("idiv1", "100u"), ("idiv2", "100u"), ("idiv3", "100u"),
                          ("idiv4", "100u"), ("iout", "100u")))
    # The divider starts in reset, as behind the restart cell, and is released
    # after the VCO. Running from a balanced static clock, its latches have no
    # single operating point.
    reset = f"vrst rsts 0 pwl(0 {corner.vdd} 0.8n {corner.vdd} 0.83n 0)\nrrst rsts rst 100"
    if chain:
        load = (f"xdiv out_div_p out_div_n p0 p0 p0 p0 rst fb_p fb_n idiv1 idiv2 idiv3 idiv4 vcc 0 divchain\n"
                f"vp0 p0s 0 {corner.vdd}\nrp0 p0s p0 100\n{reset}")
    elif "div23_hs" in cells:
        # Dividing by 2 with p low; min is tied to the cell's own mout for CML levels.
        load = ("xdiv out_div_p out_div_n mout_p mout_n 0 rst mout_p mout_n out_p out_n idiv1 vcc 0 div23_hs\n"
                + "\n".join(f"rload_{name} {name} 0 5k" for name in ("idiv2", "idiv3", "idiv4")) + f"\n{reset}")
    else:
        raise BenchError("div23_hs is not in the netlist, so the VCO has no divider load")
    return f"""
vcc vccs 0 {corner.vcc}
rcc vccs vcc 0.1
vdd vdds 0 {corner.vdd}
rdd vdds vdd 0.1
vvp vps 0 {vp}
rvp vps vp 1k
cvp vp 0 0.9p
vvi vis 0 {vi}
rvi vis vi 1k
cvi vi 0 15p
ven ens 0 {corner.vcc}
ren ens en 100
vstart starts 0 pwl(0 0 0.2n 0 0.23n {corner.vdd})
rstart starts start 100
{bits}
{bias}
xvco vp vi b0 b1 b2 b3 b4 en start ivco coil_p coil_n coil_ct out_div_p out_div_n out_buf_p out_buf_n vcc 0 vco
xcoil coil_p coil_n coil_ct 0 coil
xout out_buf_p out_buf_n en iout lo_p lo_n vcc 0 outbuf
rlo lo_p lo_n 100
{load}
* KLU, as in the whole loop deck: band_05_40 at ff_m40 found no operating
* point with the default sparse solver and finds it with KLU (vco-bench-op-ff).
.options method=trap klu
.control
tran {step} {stop}
wrdata {{name}}.txt v(coil_p)-v(coil_n) v(lo_p)-v(lo_n) {"v(fb_p)-v(fb_n)" if chain else ""}
.endc
"""


def divider_op(corner):
    """Plain operating point of divchain and cml2cmos in reset, with bench bias sources."""
    bias = "\n".join(f"i{k} vcc ib{k} 100u" for k in range(1, 6))
    body = f"""
vcc vcc 0 {corner.vcc}
vdd vdd 0 {corner.vdd}
vclkp clk_p 0 1.6
vclkn clk_n 0 1.6
vp p 0 {corner.vdd}
vrst rst 0 {corner.vdd}
{bias}
xdiv clk_p clk_n p p p p rst fb_p fb_n ib1 ib2 ib3 ib4 vcc 0 divchain
xcml fb_p fb_n fb ib5 vcc vdd 0 cml2cmos
.control
op
print v(fb_p) v(fb_n) v(fb)
.endc
"""
    log = run(corner, "divider_op", deck(corner, "vco bench divider_op", body, ["circuits/divchain.spice"]))
    return op_method(log)


def simulate(corner, name, code, vi, vp=VP_CENTRE, chain=False, stop=BAND_STOP):
    parents = ["circuits/divchain.spice"] if chain else []
    if "coil" not in cells_in(corner.netlist) and "coil.spice" not in corner.header.read_text():
        parents.insert(0, "models/coil.spice")

    # Tolerances stay at ngspice's defaults, so every operating point is found
    # unaided. A deck that stops on "Timestep too small" after its operating
    # point is rerun once at a 5 % shorter step.
    for number, step in enumerate((STEP, 0.95 * STEP)):
        body = testbench(corner, code, vi, vp, chain, stop, step).replace("{name}", name)
        try:
            log = run(corner, name, deck(corner, f"vco bench {name}", body, parents))
            break
        except SimulationError:
            log = (corner.folder / f"{name}.log").read_text(errors="replace").lower()
            if number == 1 or "timestep too small" not in log or "operating point could not" in log:
                raise
            print(f"{name}: rerun at {0.95 * STEP * 1e12:.3f} ps")
    OP_METHODS[name] = op_method(log)
    return columns(corner.folder / f"{name}.txt", 3 if chain else 2)


def method_tally(methods):
    """How many decks reached their operating point by each method, most first."""
    if not methods:
        raise MeasureError("no operating point was recorded")
    counts = {}
    for method in methods.values():
        counts[method] = counts.get(method, 0) + 1
    ranked = sorted(counts.items(), key=lambda item: (-item[1], item[0]))
    return ", ".join(f"{count} by {method}" for method, count in ranked)


def parallel(jobs):
    with ThreadPoolExecutor(2) as pool:
        return list(pool.map(lambda job: job(), jobs))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    began = time.time()
    corner = Corner()
    corner.folder.mkdir(parents=True, exist_ok=True)
    chain = DIVCHAIN.exists()
    failed = []

    # divider operating point in reset, no options
    if chain:
        print(f"divider operating point: {divider_op(corner)}")

    # band ends
    def band_end(code, vi):
        t, tank, _ = simulate(corner, f"band_{code:02d}_{vi * 100:.0f}", code, vi)
        return window_frequency(t, tank)

    points = [(code, vi) for code in CODES for vi in (VI_LOW, VI_HIGH)]
    found = parallel([lambda point=point: band_end(*point) for point in points])
    table = {code: (found[2 * code], found[2 * code + 1]) for code in CODES}
    lines = ["code,f_vi040_hz,f_vi080_hz"] + [f"{code},{low:.6e},{high:.6e}" for code, (low, high) in table.items()]
    (corner.folder / "band_table.csv").write_text("\n".join(lines) + "\n")
    for code, (low, high) in table.items():
        print(f"band {code:2d}: {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
    steps = [table[code][0] - table[code + 1][0] for code in CODES if code + 1 in table]
    print(f"band_step_mhz = {np.mean(steps) / 1e6:.2f}")
    print(f"overlap_min_pct = {overlap_min(table):.2f}")

    # targets: three vi points in the nearest band, vp steps at 9.92 GHz
    jobs, plans = [], {}
    for label, target in TARGETS.items():
        try:
            code, estimate = nearest_band(table, target)
        except MeasureError as error:
            print(f"vi_{label}_pct cannot be measured: {error}")
            failed.append(f"vi_{label}_pct")
            continue
        centre = min(max(estimate, VI_LOW + 0.03), VI_HIGH - 0.03)
        plans[label] = (code, [centre - 0.03, centre, centre + 0.03])
        for vi in plans[label][1]:
            jobs.append((label, "vi", code, vi, VP_CENTRE))
        if label == "9920":
            for vp in (VP_CENTRE - 0.05, VP_CENTRE + 0.05):
                jobs.append((label, "vp", code, centre, vp))

    def target_run(label, kind, code, vi, vp):
        t, tank, lo = simulate(corner, f"target_{label}_{kind}_{vi * 1000:.0f}_{vp * 1000:.0f}", code, vi, vp,
                               stop=TARGET_STOP)
        return window_frequency(t, tank, 2 * WINDOW), peak_to_peak(t, lo, 2 * WINDOW)

    results = parallel([lambda job=job: target_run(*job) for job in jobs])
    by_job = dict(zip(jobs, results))
    for label, (code, vis) in plans.items():
        runs = [(vi, by_job[(label, "vi", code, vi, VP_CENTRE)][0]) for vi in vis]
        vi, slope = solve_vi(runs, TARGETS[label])
        print(f"band_{label} = {code}")
        print(f"vi_{label} = {vi:.4f}")
        print(f"vi_{label}_pct = {range_percent(vi):.2f}")
        if label == "9920":
            low = by_job[(label, "vp", code, vis[1], VP_CENTRE - 0.05)][0]
            high = by_job[(label, "vp", code, vis[1], VP_CENTRE + 0.05)][0]
            print(f"kvi_mhz_per_v = {slope / 1e6:.1f}")
            print(f"kvp_mhz_per_v = {gain(low, high, 0.10) / 1e6:.1f}")
            print(f"lo_swing_mvppd = {by_job[(label, 'vi', code, vis[1], VP_CENTRE)][1] * 1000:.1f}")

    # divider chain at the lowest and highest band ends
    if chain:
        def divide(code, vi):
            t, tank, _, divided = simulate(corner, f"chain_{code:02d}_{vi * 100:.0f}", code, vi, chain=True,
                                           stop=CHAIN_STOP)
            late = t > CHAIN_FROM
            try:
                counts = division_counts(t[late], tank[late], divided[late])
            except MeasureError as error:
                print(f"chain band {code} vi {vi:.2f}: {error}")
                return False
            print(f"chain band {code} vi {vi:.2f}: counts {counts}")
            return all(count == RATIO for count in counts)

        passed = parallel([lambda: divide(max(CODES), VI_LOW), lambda: divide(min(CODES), VI_HIGH)])
        print(f"miscount_bands = {passed.count(False)}")
    else:
        print(f"miscount_bands cannot be measured: {DIVCHAIN} is missing")
        failed.append("miscount_bands")

    print(f"operating points: {method_tally(OP_METHODS)}")
    print(f"wall_s = {time.time() - began:.0f}")
    if failed:
        raise BenchError("not measured: " + ", ".join(failed))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, BenchError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
