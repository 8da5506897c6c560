# ------------------------------------------------------------------------------
# divhs.py    highest input frequency of the first divider cell
# ------------------------------------------------------------------------------

import sys
import time

import numpy as np

from benches.measure import MeasureError, edges
from benches.spice import Corner, SimulationError, columns, deck, run

# Drive: 0.18 V amplitude a side at the tank, the least swing that the VCO
# gives the divider at ss_125 (doc/notes/div-design.rst), through a copy of the
# VCO's divider follower. The vco bench itself prints no divider-input swing.
AMPLITUDE = 0.18
STEPS     = 50
RELEASE   = 0.3e-9
SETTLE    = 28
CYCLES    = 7 * 6
PATTERN   = (2, 2, 3)
TOLERANCE = 0.25

START       = 11.5e9
COARSE      = 1.0e9
LOWEST      = 7.5e9
HIGHEST     = 16.5e9
REFINEMENTS = 2


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def miscounts(times, frequency, pattern=PATTERN, tolerance=TOLERANCE, least=12):
    """Output periods that do not follow the repeating pattern of input cycles.

    The pattern is aligned at the rotation that fits most periods, and a period
    further than tolerance from a whole count is a miscount."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise MeasureError("edge times are not finite and rising")
    if frequency <= 0:
        raise MeasureError("the input frequency must be positive")
    cycles = np.diff(times) * frequency
    if cycles.size < least:
        raise MeasureError(f"{cycles.size} output periods, at least {least} needed")
    counts = np.rint(cycles)
    loose = np.abs(cycles - counts) > tolerance
    best = None
    for shift in range(len(pattern)):
        expected = np.array([pattern[(k + shift) % len(pattern)] for k in range(cycles.size)])
        wrong = int(np.count_nonzero(loose | (counts != expected)))
        best = wrong if best is None else min(best, wrong)
    return best


def search(divides, start=START, coarse=COARSE, lowest=LOWEST, highest=HIGHEST,
           refinements=REFINEMENTS):
    """Highest passing frequency: coarse steps from start, then halved steps
    between the last pass and the first fail. None when nothing passes."""
    tried = {}

    def check(frequency):
        if frequency not in tried:
            tried[frequency] = bool(divides(frequency))
        return tried[frequency]

    frequency = start
    if check(frequency):
        passed, failed = frequency, None
        while frequency + coarse <= highest + 1:
            frequency += coarse
            if not check(frequency):
                failed = frequency
                break
            passed = frequency
        if failed is None:
            return passed, tried
    else:
        passed, failed = None, frequency
        while frequency - coarse >= lowest - 1:
            frequency -= coarse
            if check(frequency):
                passed = frequency
                break
            failed = frequency
        if passed is None:
            return None, tried
    step = coarse
    for _ in range(refinements):
        step /= 2
        middle = passed + step
        if check(middle):
            passed = middle
        else:
            failed = middle
    return passed, tried


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def testbench(corner, frequency):
    """The cell from a VCO divider follower, loaded by a div23_ls as in the chain.

    The second cell divides by 3 on its own out_n as min, as the chain's last
    cell does, so its mout makes the first cell swallow once in each of its
    cycles: the first cell's output runs 2, 2, 3 input cycles."""
    period = 1 / frequency
    stop = RELEASE + (SETTLE + CYCLES + 2) * period
    return f"""
vcc vccs 0 {corner.vcc}
rcc vccs vcc 0.1
vdd vdds 0 {corner.vdd}
rdd vdds vdd 0.1
vtp tank_p 0 sin({corner.vcc} {AMPLITUDE} {frequency} 0 0 0)
vtn tank_n 0 sin({corner.vcc} {AMPLITUDE} {frequency} 0 0 180)
xqdp vcc tank_p clk_p 0 npn13G2 Nx=2
xqdn vcc tank_n clk_n 0 npn13G2 Nx=2
xrcdp clk_p cdp 0 rppd w=2u l=4.6u
xrcdn clk_n cdn 0 rppd w=2u l=4.6u
idp cdp 0 1m
idn cdn 0 1m
xcwp clk_p 0 cparasitic c=10f
xcwn clk_n 0 cparasitic c=10f
ib1 vcc ib1 100u
ib2 vcc ib2 100u
vrst rsts 0 pwl(0 {corner.vdd} {RELEASE} {corner.vdd} {RELEASE + 30e-12} 0)
rrst rsts rst 100
vp ps 0 {corner.vdd}
rp ps p 100
xhs clk_p clk_n mod_p mod_n p rst mout_p mout_n o_p o_n ib1 vcc 0 div23_hs
xls o_p o_n vcc l_n p rst mod_p mod_n l_p l_n ib2 vcc 0 div23_ls
.options method=trap klu
.control
save v(o_p) v(o_n)
tran {period / STEPS} {stop}
wrdata {{name}}.txt v(o_p)-v(o_n)
.endc
"""


def divides(corner, frequency):
    name = f"divhs_{frequency / 1e9:.2f}".replace(".", "p")
    text = deck(corner, f"divhs bench {frequency / 1e9:.2f} GHz",
                testbench(corner, frequency).replace("{name}", name), ["circuits/div23_ls.spice"])
    run(corner, name, text)
    t, v = columns(corner.folder / f"{name}.txt", 1)
    found = edges(t, v, 0.0, "rise")
    found = found[found > RELEASE + SETTLE / frequency]
    try:
        wrong = miscounts(found, frequency)
    except MeasureError as error:
        print(f"{frequency / 1e9:.2f} GHz: {error}", flush=True)
        return False
    periods = np.rint(np.diff(found) * frequency).astype(int)
    print(f"{frequency / 1e9:.2f} GHz: {wrong} miscounts in {periods.size} periods "
          f"({' '.join(str(p) for p in periods)})", flush=True)
    return wrong == 0


def main():
    began = time.time()
    corner = Corner()
    if "div23_hs" not in corner.netlist.read_text().lower():
        raise BenchError("div23_hs is not in the netlist")
    print(f"drive: {AMPLITUDE:.2f} V amplitude a side through the VCO's divider follower")
    print(f"resolution_ghz = {COARSE / 2 ** REFINEMENTS / 1e9:.3f}")
    fmax, tried = search(lambda frequency: divides(corner, frequency))
    print(f"runs = {len(tried)}")
    print(f"fmax_ghz = {0.0 if fmax is None else fmax / 1e9:.3f}")
    print(f"wall_s = {time.time() - began:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError, MeasureError) as error:
        print(f"divhs bench failed: {error}", file=sys.stderr)
        sys.exit(1)
