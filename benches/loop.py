# ------------------------------------------------------------------------------
# loop.py    whole transistor loop, 20 ps step from its lock point
# ------------------------------------------------------------------------------

import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import spice
from benches.measure import MeasureError, edges, error_ratio, frequency, phase_errors, window_mean
from model import blocks

F_REF        = 320e6
T_REF        = 1 / F_REF
N            = 31
F_TARGET     = N * F_REF
STEP         = 20e-12
T_MAX        = 2e-12                 # about 50 steps a VCO cycle
EDGE         = 30e-12
CYCLES       = 40
TAIL_CYCLES  = 5
FLAG_CYCLES  = (20, 40)

# req rises well ahead of the first reference edge, so the two synchroniser
# stages take edges 0 and 1 and the restart releases on edge 2 at every corner
T_REQ        = 0.1e-9
T_FIRST_EDGE = 1.0e-9
RELEASE_EDGE = 2

# open-loop preset: first band and vi from earlier runs of this deck (the
# corrected run at tt of signoff sim on commit 19ccdd4, -0.3 ppm, and at ff_m40
# of the CI run of commit a360cd3, -4.7 ppm), one correction at a nominal Kvi,
# and a window that starts once vp and vref rest
GUESS        = {"tt": (12, 0.597657), "ss_125": (7, 0.5612), "ff_m40": (18, 0.614708)}
KVI          = 480e6
BAND_STEP_HZ = 65e6
PRESET_PPM   = 200
SETTLE       = 8e-9
WINDOW       = 4e-9

PARENTS = ["circuits/synth.spice", "circuits/divchain.spice"]
PROBES  = ["v(ref)", "v(xs.ref_pfd)", "v(xs.fb)", "v(xs.start)", "v(xs.clk_p)", "v(xs.clk_n)",
           "v(vi)", "v(vp)"]
FLAG    = "v(wide)"

# synth's ports by role; the slip code is tied low
CONTROLS = {"en_bias": 1, "en_rf": 1, "en_vco": 1, "en_out": 1, "en_cp": 1, "hold": 0, "precharge": 0,
            "n0": 1, **{f"k{bit}": 0 for bit in range(5)}, "flag_test": 0}
DRIVEN   = {"ref", "req", "vcc", "vdd", "vss"} | {f"t{k}" for k in range(5)} | {f"b{k}" for k in range(5)}
OUTPUTS  = {"lo_p", "lo_n", "vp", "vi", "low", "high", "early", "wide", "fbclk", "clk80"}


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def reference_pwl(rising, high, stop, held=False):
    """PWL points of a square reference with the given rising edges.

    held keeps the reference high after its last edge, so the restart cell
    never sees the falling edge that enables the PFD."""
    points = [(0.0, 0.0)]
    for index, start in enumerate(rising):
        following = rising[index + 1] if index + 1 < len(rising) else None
        points += [(start, 0.0), (start + EDGE, high)]
        if following is None and held:
            break
        # A stretched cycle keeps its high phase long, so the falling edge that
        # enables the PFD always comes half a period before the compared edge.
        fall = start + T_REF / 2 if following is None else max(start + T_REF / 2, following - T_REF / 2)
        points += [(fall, high), (fall + EDGE, 0.0)]
    points.append((stop, points[-1][1]))
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


# ------------------------------------------------------------------------------
# Whole deck
# ------------------------------------------------------------------------------

def body(corner, name, band, vi, rising, stop, held, ports):
    bits = [(band >> k) & 1 for k in range(5)]
    trim = [(16 >> k) & 1 for k in range(5)]
    logic = {f"b{k}": bits[k] for k in range(5)} | {f"t{k}": trim[k] for k in range(5)}
    logic |= {signal: level for signal, level in CONTROLS.items() if signal in ports}
    probes = probes_for(ports)
    lines = ["* supplies", "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}", "", "* controls through 1 kohm"]
    for signal, level in logic.items():
        lines += [f"v{signal} {signal}_s 0 {level * corner.vdd:g}", f"r{signal} {signal}_s {signal} 1k"]
    lines += [f"vreq req_s 0 pwl(0 0 {T_REQ:.3e} 0 {T_REQ + 50e-12:.3e} {corner.vdd:g})", "rreq req_s req 1k",
              "", "* reference through 50 ohm",
              f"vref ref_s 0 pwl({reference_pwl(rising, corner.vdd, stop, held)})", "rref ref_s ref 50",
              "", "* LO load", "rlo lo_p lo_n 100", "",
              instance(ports),
              f".ic v(vi)={vi:.6f}", "",
              "* KLU speeds the large transient; this deck runs no .noise",
              ".option klu", "",
              ".control", "save " + " ".join(probes),
              f"tran 1p {stop:.4e} 0 {T_MAX:.1e}",
              f"wrdata {name}.txt " + " ".join(probes), ".endc"]
    return "\n".join(lines)


def subckt_ports(text, name):
    """Ports of a subcircuit in a netlist, continuation lines joined; fails if it is not there."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", joined)
    if not found:
        raise MeasureError(f"no subcircuit {name} in the netlist")
    return [word.lower() for word in found.group(1).split() if "=" not in word]


def synth_ports(corner):
    texts = [corner.netlist.read_text()] + [(spice.ROOT / path).read_text() for path in parents(corner)]
    for text in texts:
        if re.search(r"(?im)^\.subckt\s+synth\s", text):
            return subckt_ports(text, "synth")
    raise MeasureError("no subcircuit synth in the netlist or its parents")


def instance(ports):
    """The synth instance, each port on the node of its own name and vss on ground.

    A port the bench does not know fails, so that a new input is never left floating."""
    unknown = [port for port in ports if port not in set(CONTROLS) | DRIVEN | OUTPUTS]
    if unknown:
        raise MeasureError("the loop bench does not drive synth's port " + ", ".join(unknown))
    nodes = ["0" if port == "vss" else port for port in ports]
    return "xs " + " ".join(nodes[:14]) + "\n+ " + " ".join(nodes[14:]) + " synth"


def probes_for(ports):
    return PROBES + [FLAG] * ("wide" in ports)


def parents(corner):
    """Parent netlists that the cells do not define already (the behavioural set does)."""
    defined = corner.netlist.read_text().lower()
    return [path for path in PARENTS
            if f".subckt {path.rsplit('/', 1)[1].split('.')[0]} " not in defined]


def run(corner, name, band, vi, rising, stop, held):
    # A run that ends between two largest steps failed on its final point
    # (timestep too small at the stop time), so it ends on a whole step.
    stop = float(np.ceil(stop / T_MAX - 1e-6)) * T_MAX
    ports = synth_ports(corner)
    probes = probes_for(ports)
    text = spice.deck(corner, f"loop {name} at {corner.name}",
                      body(corner, name, band, vi, rising, stop, held, ports), parents(corner))
    spice.run(corner, name, text)
    trace = spice.columns(corner.folder / f"{name}.txt", len(probes))
    return dict(zip(["t"] + [probe[2:-1].replace("xs.", "") for probe in probes], trace))


# ------------------------------------------------------------------------------
# Open-loop preset
# ------------------------------------------------------------------------------

def released_at(name, t, start, rising, level):
    """The release edge of start, which must follow the last reference edge by under half a period."""
    release = edges(t, start, level)
    if release.size == 0:
        raise MeasureError(f"{name}: the restart never released the oscillator")
    if not rising[-1] < release[0] < rising[-1] + T_REF / 2:
        raise MeasureError(f"{name}: the release came at {release[0] * 1e9:.3f} ns, not after reference edge "
                           f"{RELEASE_EDGE} at {rising[-1] * 1e9:.3f} ns")
    return release


def free_running(corner, name, band, vi):
    """Frequency with the pumps enabled and the PFD held off, and the edges the closed run shares."""
    rising = T_FIRST_EDGE + T_REF * np.arange(RELEASE_EDGE + 1)
    stop = rising[-1] + T_REF + SETTLE + WINDOW
    trace = run(corner, name, band, vi, rising, stop, held=True)
    t = trace["t"]
    release = released_at(name, t, trace["start"], rising, corner.vdd / 2)
    window = t > stop - WINDOW
    tank = (trace["clk_p"] - trace["clk_n"])[window]
    vco = edges(t[window], tank, 0.0)
    half = vco.size // 2
    print(f"# {name}: band {band}, vi {vi:.4f} V, {frequency(vco) / 1e9:.6f} GHz, halves differ by "
          f"{(frequency(vco[half:]) / frequency(vco[:half + 1]) - 1) * 1e6:+.1f} ppm", file=sys.stderr)
    return {"f": frequency(vco), "rising": rising, "release": release[0],
            "fb": edges(t, trace["fb"], corner.vdd / 2), "ref_pfd": edges(t, trace["ref_pfd"], corner.vdd / 2)}


def correction(band, vi, found):
    """Band and vi for the second preset run, from the first run's frequency.

    A higher band code lowers the frequency by about BAND_STEP_HZ."""
    error = found - F_TARGET
    if 0.42 < vi - error / KVI < 0.78:
        return band, vi - error / KVI
    moved = min(max(band + int(round(error / BAND_STEP_HZ)), 0), 31)
    error -= (moved - band) * BAND_STEP_HZ
    return moved, min(max(vi - error / KVI, 0.42), 0.78)


def ppm(found):
    return (found / F_TARGET - 1) * 1e6


def in_parallel(jobs):
    with ThreadPoolExecutor(len(jobs)) as workers:
        return list(workers.map(lambda job: job(), jobs))


def preset(corner):
    """Band, vi, open run and the lock figures at that vi: at most two open runs, each beside
    the lock decks at its own vi, so a first guess that holds costs no lock decks after it."""
    band, vi = GUESS.get(corner.name, (12, 0.6))
    first, lock = in_parallel([lambda: free_running(corner, "preset0", band, vi),
                               lambda: blocks.lock_point(corner, vi)])
    if abs(ppm(first["f"])) <= PRESET_PPM / 4:
        return band, vi, first, lock, 1
    band, vi = correction(band, vi, first["f"])
    second, lock = in_parallel([lambda: free_running(corner, "preset1", band, vi),
                                lambda: blocks.lock_point(corner, vi, prefix="path_preset1", workers=1)])
    if abs(ppm(second["f"])) > PRESET_PPM:
        raise MeasureError(f"preset {ppm(second['f']):+.0f} ppm after two runs, {PRESET_PPM} ppm allowed")
    return band, vi, second, lock, 2


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def closed_loop(corner, band, vi, open_run, lock):
    """Reference edges after the restart placed so that the first compared fb edge lags the lock point by STEP."""
    release_edge = open_run["rising"][RELEASE_EDGE]

    # delay from the source's edge start to the PFD input crossing
    starts = open_run["rising"]
    paired = [edge - starts[starts < edge][-1] for edge in open_run["ref_pfd"] if edge > starts[0]]
    delay = float(np.median(paired[:RELEASE_EDGE + 1]))

    # The first shifted edge comes at least a whole period after the release
    # edge, so the reference cycle that holds the release is never shortened.
    earliest = release_edge + T_REF + STEP + lock + delay
    fb = open_run["fb"][open_run["fb"] > earliest]
    if fb.size == 0:
        raise MeasureError("no fb edge after the restart in the open-loop run")
    first = fb[0] - STEP - lock - delay
    rising = np.concatenate([starts, first + T_REF * np.arange(CYCLES + 2)])
    stop = rising[-1] + 0.6e-9
    trace = run(corner, "closed", band, vi, rising, stop, held=False)

    t = trace["t"]
    reference = edges(t, trace["ref_pfd"], corner.vdd / 2)
    reference = reference[reference > first]
    feedback = edges(t, trace["fb"], corner.vdd / 2)
    feedback = feedback[feedback > first - T_REF / 2]
    errors = phase_errors(reference, feedback)
    if errors.size < CYCLES + 1 or reference.size < CYCLES + 1:
        raise MeasureError(f"the closed run gave {errors.size} compared cycles, {CYCLES + 1} are needed")

    # tail of the run: whole reference cycles after the last compared edge of the window
    tail = (reference[CYCLES - TAIL_CYCLES], reference[CYCLES])
    inside = (t >= tail[0]) & (t <= tail[1])
    vco = edges(t[inside], (trace["clk_p"] - trace["clk_n"])[inside], 0.0)
    last = (reference[CYCLES - 1], reference[CYCLES])
    return {"errors": errors, "closed_ppm": ppm(frequency(vco)),
            "vp_end": window_mean(t, trace["vp"], *last), "vi_end": window_mean(t, trace["vi"], *last),
            "wide_cycles": flag_cycles(trace, synth_ports(corner), reference, corner.vdd / 2)}


def wide_cycles(t, wide, reference, level, first=FLAG_CYCLES[0], last=FLAG_CYCLES[1]):
    """Count of cycles first..last (1-based from the first compared reference edge, each one
    reference period long) in which wide is above level at any point."""
    t = np.asarray(t, dtype=float)
    wide = np.asarray(wide, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if t.ndim != 1 or t.shape != wide.shape or t.size < 2:
        raise MeasureError("time and wide differ in shape or are too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(wide))):
        raise MeasureError("the wide trace holds a value that is not finite")
    if reference.size < last or reference[last - 1] + T_REF > t[-1]:
        raise MeasureError(f"the wide trace does not cover cycles {first} to {last}")
    count = 0
    for start in reference[first - 1:last]:
        inside = (t >= start) & (t < start + T_REF)
        count += bool(np.any(wide[inside] > level))
    return count


def flag_cycles(trace, ports, reference, level):
    """wide_cycles of the run where synth has the port wide, else None.

    A synth with the port and a run without its trace fails."""
    if "wide" not in ports:
        return None
    if "wide" not in trace:
        raise MeasureError("synth has the port wide but the run wrote no trace of it")
    return wide_cycles(trace["t"], trace["wide"], reference, level)


def report(corner, band, vi, open_run, lock, runs, closed, began):
    """Phase error file and the bench's printed figures."""
    errors = closed["errors"]
    np.savetxt(corner.folder / "phase_error.txt", np.column_stack([errors, errors - lock]) * 1e12, fmt="%.4f",
               header=f"phase error by cycle, ps: at the PFD inputs, and from the lock point {lock * 1e12:.3f} ps")
    spice.say(f"preset_band = {band}")
    spice.say(f"preset_vi = {vi:.4f}")
    spice.say(f"preset_runs = {runs}")
    spice.say(f"preset_ppm = {ppm(open_run['f']):.1f}")
    spice.say(f"lock_point_ps = {lock * 1e12:.3f}")
    spice.say(f"first_error_ps = {(errors[0] - lock) * 1e12:.3f}")
    spice.say(f"settled_error_ps = {float(np.mean(errors[CYCLES - TAIL_CYCLES:CYCLES]) - lock) * 1e12:.3f}")
    spice.say(f"closed_ppm = {closed['closed_ppm']:.1f}")
    spice.say(f"vp_end = {closed['vp_end']:.4f}")
    spice.say(f"vi_end = {closed['vi_end']:.4f}")
    spice.say(f"err_ratio = {error_ratio(errors, STEP, lock):.4f}")
    if closed["wide_cycles"] is None:
        print("# wide_cycles: synth has no port wide yet, so the phase flag is not read", file=sys.stderr)
    else:
        spice.say(f"wide_cycles = {closed['wide_cycles']}")
    spice.say(f"run_minutes = {(time.monotonic() - began) / 60:.2f}")
    sys.stdout.flush()


def main():
    began = time.monotonic()
    corner = spice.Corner()
    band, vi, open_run, lock, runs = preset(corner)
    closed = closed_loop(corner, band, vi, open_run, lock["lock"])
    report(corner, band, vi, open_run, lock["lock"], runs, closed, began)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError) as problem:
        print(f"loop bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
