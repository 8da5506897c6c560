# ------------------------------------------------------------------------------
# power.py    supply power of the whole core, locked and in standby
# ------------------------------------------------------------------------------

import sys
import time

import numpy as np

from benches import logic_power, loop, restart, spice, wake_order
from benches.measure import MeasureError, edges, frequency, phase_errors, window_mean

T_REF        = loop.T_REF
SUPPLIES     = ("vcc", "vdd")
GROUND       = "vss"
METERED      = "synth_metered"

# Locked deck: the reference keeps running after the restart, so the PFD
# compares from the first edge after release. Its edges are placed so that
# the loop starts at about its lock point (4.8 to 7.2 ps at the three corners
# in the loop bench), and power is averaged over whole reference cycles.
# Eight cycles leave part of the preset's residual (up to 200 ppm) in the
# frequency, so the lock test holds the phase to 20 ps and the frequency only
# to 500 ppm, which moves no block's power by a measurable amount.
LOCK_POINT   = 6e-12
LOCK_CYCLES  = 8
LOCK_MEAN    = 4
LOCK_PPM     = 500
LOCK_PS      = 20e-12
LOCKED_LEVELS = {"en_bias": 1, "en_rf": 1, "en_vco": 1, "en_out": 1, "en_cp": 1, "hold": 0, "precharge": 0,
                 "req": (0, [(loop.T_REQ, 1)])}

# Standby deck: entered from the run state by the restart bench's settle deck,
# then the reference runs, since clk80 and the restart cell's retiming stay on.
STANDBY_FIRST  = 2e-9
STANDBY_CYCLES = 8
STANDBY_MEAN   = 6
STANDBY_T_MAX  = 10e-12
STANDBY_LEVELS = {"en_bias": 1, "en_rf": 0, "en_vco": 0, "en_out": 0, "en_cp": 0, "hold": 1, "precharge": 0,
                  "req": 0}


# ------------------------------------------------------------------------------
# Supply of each block
# ------------------------------------------------------------------------------

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name="synth"):
    """Header words and instance lines of one subcircuit, continuations joined."""
    body, inside, header = [], False, None
    for line in _logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside, header = True, words
            continue
        if inside and words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            body.append(words)
    if header is None:
        raise spice.SimulationError(f"no subcircuit {name} in the netlist")
    if inside:
        raise spice.SimulationError(f"subcircuit {name} has no .ends")
    return header, body


def metered_synth(text, name="synth", metered=METERED):
    """The subcircuit name of a netlist with each supply pin of each instance brought
    out to a port of its own, so that every block pin gets its own supply source.

    Returns the new subcircuit, its ports in order and the supplies as
    (net, instance, cell, supply). Zero-volt meters in series with the pins would
    do the same, but they stall the whole deck's operating point and transient."""
    header, body = subcircuit(text, name)
    ports = [word.lower() for word in header[2:]]
    missing = [supply for supply in SUPPLIES if supply not in ports]
    if missing:
        raise spice.SimulationError(f"subcircuit {name} has no port {', '.join(missing)}")

    lines, nets = [], []
    for words in body:
        instance = words[0].lower()
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        if not instance.startswith("x"):
            if any(supply in nodes for supply in SUPPLIES):
                raise spice.SimulationError(f"{words[0]} in {name} takes a supply but is no instance, "
                                            "so it cannot be metered")
            lines.append(" ".join(words))
            continue
        last = max(index for index, word in enumerate(words) if "=" not in word)
        cell = words[last].lower()
        renamed = [f"{word.lower()}_{instance}" if 0 < index < last and word.lower() in SUPPLIES else word
                   for index, word in enumerate(words)]
        for supply in SUPPLIES:
            if supply in nodes[:-1]:
                nets.append((f"{supply}_{instance}", instance, cell, supply))
        lines.append(" ".join(renamed))
    if not nets:
        raise spice.SimulationError(f"no instance of {name} takes a supply")
    ports = [port for port in ports if port not in SUPPLIES] + [net for net, *_ in nets]
    text = "\n".join([f".subckt {metered} " + " ".join(ports)] + lines + [f".ends {metered}"]) + "\n"
    return text, ports, nets


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def cycle_window(reference, cycles):
    """Start and end of the last given number of whole cycles between reference edges."""
    reference = np.asarray(reference, dtype=float)
    if reference.ndim != 1 or not np.all(np.isfinite(reference)):
        raise MeasureError("reference edges must be a finite list of times")
    if cycles < 1:
        raise MeasureError("at least one whole cycle is needed")
    if reference.size < cycles + 1:
        raise MeasureError(f"{reference.size} reference edges give no {cycles} whole cycles")
    if np.any(np.diff(reference) <= 0):
        raise MeasureError("reference edges do not rise")
    return float(reference[-cycles - 1]), float(reference[-1])


def averaged(trace, labels, window):
    return {label: window_mean(trace["t"], trace[label], *window) for label in labels}


def block_power(means, nets, voltages):
    """Power by cell and by supply from the mean currents of the supply sources
    (negative while a source delivers), with repeated instances of a cell summed."""
    blocks, supplies = {}, dict.fromkeys(SUPPLIES, 0.0)
    for net, _, cell, supply in nets:
        current = means.get(net)
        voltage = voltages.get(supply)
        if current is None or voltage is None:
            raise MeasureError(f"no current or voltage for the supply {net}")
        if not (np.isfinite(current) and np.isfinite(voltage)) or voltage <= 0:
            raise MeasureError(f"supply {net}: {current} A at {voltage} V")
        blocks[cell] = blocks.get(cell, 0.0) - current * voltage
        supplies[supply] -= current * voltage
    missing = [supply for supply in SUPPLIES if not any(entry[3] == supply for entry in nets)]
    if missing:
        raise MeasureError(f"no block draws from {', '.join(missing)}")
    return blocks, supplies


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def instance(ports, cell):
    return "xs " + " ".join("0" if port == GROUND else port for port in ports) + f" {cell}"


def body(corner, band, levels, reference, initial, core, sources, analysis):
    bits = {f"b{k}": (band >> k) & 1 for k in range(5)}
    trim = {f"t{k}": (16 >> k) & 1 for k in range(5)}
    lines = ["* supplies"] + [f"{net} {net} 0 {{{supply}}}" for net, supply in sources]
    lines += ["", "* controls through 1 kohm"]
    for signal, level in (bits | trim | {"n0": 1, **{f"k{bit}": 0 for bit in range(5)}, "flag_test": 0} | levels).items():
        if isinstance(level, tuple):
            source = f"pwl({restart.control_pwl(*level, corner.vdd)})"
        else:
            source = f"{level * corner.vdd:g}"
        lines += [f"v{signal} {signal}_s 0 {source}", f"r{signal} {signal}_s {signal} 1k"]
    lines += ["", "* reference through 50 ohm", f"vref ref_s 0 pwl({reference})", "rref ref_s ref 50",
              "", "* LO load", "rlo lo_p lo_n 100", "",
              core, *initial, "", ".option klu", "", ".control", *analysis, ".endc"]
    return "\n".join(lines)


def simulate(corner, name, band, levels, reference, initial, probes, stop, t_max, currents=True):
    """One transient of the metered core; returns the trace and the supplies."""
    netlist, ports, nets = metered_synth((spice.ROOT / "circuits/synth.spice").read_text())
    path = corner.folder / f"{METERED}.spice"
    path.write_text(netlist)
    if currents:
        probes = probes + [f"i({net})" for net, *_ in nets]
    analysis = ["save " + " ".join(probes), f"tran 1p {stop:.4e} 0 {t_max:.1e}",
                f"wrdata {name}.txt " + " ".join(probes)]
    sources = [(net, supply) for net, _, _, supply in nets]
    text = spice.deck(corner, f"power {name} at {corner.name}",
                      body(corner, band, levels, reference, initial, instance(ports, METERED), sources, analysis),
                      loop.parents(corner) + [str(path)])
    spice.run(corner, name, text)
    trace = spice.columns(corner.folder / f"{name}.txt", len(probes))
    return dict(zip(["t"] + probes, trace)), nets


def operating_point(corner, name, band, levels, vi):
    """.ic lines of the plain core's operating point at the start of the locked deck.

    The metered core does not find this operating point unaided (gmin and source
    stepping both fail at tt), so it starts from the plain core's, which is the
    same circuit."""
    header, _ = subcircuit((spice.ROOT / "circuits/synth.spice").read_text())
    ports = [word.lower() for word in header[2:]]
    # op ignores .ic, so a source holds vi where the .ic of a transient would;
    # this deck only finds the operating point and is never measured
    reference = "0 0 1 0"
    analysis = ["op", f"wrnodev {name}_state.txt"]
    text = spice.deck(corner, f"power {name} at {corner.name}",
                      body(corner, band, levels, reference, [f"vhold_vi vi 0 {vi:.6f}"], instance(ports, "synth"),
                           [(supply, supply) for supply in SUPPLIES], analysis),
                      loop.parents(corner))
    spice.run(corner, name, text)
    return without_supplies(restart.carried_state(corner.folder / f"{name}_state.txt"))


def without_supplies(state):
    """.ic lines of the plain core for the metered one, which has no vcc or vdd node."""
    return [line for line in state
            if line.split("=")[0].strip().lower() not in (f".ic v({supply})" for supply in SUPPLIES)]


def figures(trace, nets, window, corner):
    """Power by supply and by block over a window."""
    voltages = {"vcc": corner.vcc, "vdd": corner.vdd}
    means = averaged(trace, [f"i({net})" for net, *_ in nets], window)
    return block_power({net: means[f"i({net})"] for net, *_ in nets}, nets, voltages)


# ------------------------------------------------------------------------------
# Locked
# ------------------------------------------------------------------------------

def free_running(corner, name, band, vi, state):
    """The loop bench's open-loop preset run on the metered core: pumps on, PFD held off."""
    rising = loop.T_FIRST_EDGE + T_REF * np.arange(loop.RELEASE_EDGE + 1)
    stop = rising[-1] + T_REF + loop.SETTLE + loop.WINDOW
    stop = float(np.ceil(stop / loop.T_MAX - 1e-6)) * loop.T_MAX
    reference = loop.reference_pwl(rising, corner.vdd, stop, held=True)
    probes = ["v(xs.ref_pfd)", "v(xs.fb)", "v(xs.start)", "v(xs.clk_p)", "v(xs.clk_n)"]
    trace, _ = simulate(corner, name, band, LOCKED_LEVELS, reference, state, probes, stop, loop.T_MAX,
                        currents=False)

    t = trace["t"]
    release = loop.released_at(name, t, trace["v(xs.start)"], rising, corner.vdd / 2)
    window = t > stop - loop.WINDOW
    vco = edges(t[window], (trace["v(xs.clk_p)"] - trace["v(xs.clk_n)"])[window], 0.0)
    print(f"# {name}: band {band}, vi {vi:.4f} V, {frequency(vco) / 1e9:.6f} GHz", file=sys.stderr)
    return {"f": frequency(vco), "rising": rising, "release": release[0],
            "fb": edges(t, trace["v(xs.fb)"], corner.vdd / 2),
            "ref_pfd": edges(t, trace["v(xs.ref_pfd)"], corner.vdd / 2)}


def preset(corner):
    """Band and vi at 9.92 GHz by the loop bench's search, at most two open runs.

    The open runs are made on the metered core from the same operating point
    as the locked deck, so both decks follow one trajectory up to the first
    compared edge. The oscillator's start before the release is not repeatable
    between netlists that differ in any way (about 15 ps on the first fb edge at
    tt), so the plain core's preset runs cannot place the locked deck's edges."""
    band, vi = loop.GUESS.get(corner.name, (12, 0.6))
    state = operating_point(corner, "start0", band, LOCKED_LEVELS, vi)
    found = free_running(corner, "preset0", band, vi, state)
    if abs(loop.ppm(found["f"])) <= loop.PRESET_PPM / 4:
        return band, vi, state, found, 1
    band, vi = loop.correction(band, vi, found["f"])
    state = operating_point(corner, "start1", band, LOCKED_LEVELS, vi)
    found = free_running(corner, "preset1", band, vi, state)
    if abs(loop.ppm(found["f"])) > loop.PRESET_PPM:
        raise MeasureError(f"preset {loop.ppm(found['f']):+.0f} ppm after two runs, {loop.PRESET_PPM} ppm allowed")
    return band, vi, state, found, 2


def locked(corner, band, vi, open_run, state):
    """Loop closed at its preset, PFD comparing; power over the last whole reference cycles."""
    starts = open_run["rising"]
    release_edge = starts[loop.RELEASE_EDGE]
    paired = [edge - starts[starts < edge][-1] for edge in open_run["ref_pfd"] if edge > starts[0]]
    delay = float(np.median(paired[:loop.RELEASE_EDGE + 1]))
    fb = open_run["fb"][open_run["fb"] > release_edge + T_REF + LOCK_POINT + delay]
    if fb.size == 0:
        raise MeasureError("no fb edge after the restart in the open-loop run")
    first = fb[0] - LOCK_POINT - delay
    rising = np.concatenate([starts, first + T_REF * np.arange(LOCK_CYCLES + 1)])
    stop = float(np.ceil((rising[-1] + 0.6e-9) / loop.T_MAX)) * loop.T_MAX

    # held keeps the last pulse high to the stop, so the PWL never runs back in time
    reference = loop.reference_pwl(rising, corner.vdd, stop, held=True)
    probes = ["v(xs.ref_pfd)", "v(xs.fb)", "v(xs.clk_p)", "v(xs.clk_n)"]
    trace, nets = simulate(corner, "locked", band, LOCKED_LEVELS, reference, state, probes, stop, loop.T_MAX)

    t = trace["t"]
    reference = edges(t, trace["v(xs.ref_pfd)"], corner.vdd / 2)
    reference = reference[reference > first]
    feedback = edges(t, trace["v(xs.fb)"], corner.vdd / 2)
    feedback = feedback[feedback > first - T_REF / 2]
    if reference.size < LOCK_CYCLES:
        raise MeasureError(f"the locked run gave {reference.size} compared reference edges, {LOCK_CYCLES} needed")
    window = cycle_window(reference[:LOCK_CYCLES], LOCK_MEAN)
    errors = phase_errors(reference[:LOCK_CYCLES], feedback)[-LOCK_MEAN - 1:] - LOCK_POINT
    inside = (t >= window[0]) & (t <= window[1])
    vco = edges(t[inside], (trace["v(xs.clk_p)"] - trace["v(xs.clk_n)"])[inside], 0.0)
    error_ppm = loop.ppm(frequency(vco))
    if abs(error_ppm) > LOCK_PPM or np.max(np.abs(errors)) > LOCK_PS:
        raise MeasureError(f"the loop is not locked over the averaged cycles: {error_ppm:+.0f} ppm, "
                           f"phase error up to {np.max(np.abs(errors)) * 1e12:.1f} ps from {LOCK_POINT * 1e12:.0f} ps")
    blocks, supplies = figures(trace, nets, window, corner)
    return supplies, blocks, error_ppm, float(np.mean(errors))


# ------------------------------------------------------------------------------
# Standby
# ------------------------------------------------------------------------------

def standby(corner, band, vi):
    """Settled standby, entered in pll_seq's order, then the reference running; power
    over whole reference cycles."""
    entry = wake_order.order(wake_order.cycles(wake_order.simulate(corner.folder)), entering=True)
    state = without_supplies(restart.settle_deck(corner, band, vi, entry))
    rising = STANDBY_FIRST + T_REF * np.arange(STANDBY_CYCLES + 1)
    stop = rising[-1] + T_REF / 4
    reference = restart.reference_held(rising, corner.vdd, start_high=True)
    trace, nets = simulate(corner, "standby", band, STANDBY_LEVELS, reference, state, ["v(ref)"], stop,
                           STANDBY_T_MAX)
    reference = edges(trace["t"], trace["v(ref)"], corner.vdd / 2)
    blocks, supplies = figures(trace, nets, cycle_window(reference, STANDBY_MEAN), corner)
    return supplies, blocks


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def report(state, supplies, blocks, logic_mw=None):
    analog = sum(supplies.values()) * 1e3
    print(f"analog_{state}_mw = {analog:.3f}")
    for supply in SUPPLIES:
        print(f"{state}_{supply}_mw = {supplies[supply] * 1e3:.3f}")
    for cell in sorted(blocks, key=lambda cell: -blocks[cell]):
        print(f"{state}_{cell}_mw = {round(blocks[cell] * 1e3, 4) + 0.0:.4f}")
    if logic_mw is not None:
        print(f"logic_{state}_mw = {logic_mw:.4f}")
        print(f"{state}_mw = {analog + logic_mw:.3f}")


def main():
    began = time.monotonic()
    corner = spice.Corner()

    # The analog figures are printed even when the logic cannot be estimated,
    # but the bench then fails and prints no total.
    try:
        logic, missing = logic_power.estimate(corner.folder / "logic"), None
    except logic_power.LogicPowerError as problem:
        logic, missing = None, problem

    band, vi = loop.GUESS.get(corner.name, (12, 0.6))
    (band, vi, state, open_run, runs), (idle, idle_blocks) = loop.in_parallel(
        [lambda: preset(corner), lambda: standby(corner, band, vi)])
    running, running_blocks, error_ppm, error = locked(corner, band, vi, open_run, state)

    print(f"preset_band = {band}")
    print(f"preset_vi = {vi:.4f}")
    print(f"preset_runs = {runs}")
    print(f"preset_ppm = {loop.ppm(open_run['f']):.1f}")
    print(f"locked_ppm = {error_ppm:.1f}")
    print(f"locked_error_ps = {error * 1e12:.2f}")
    if logic:
        print(f"logic_cells = {logic['cells']}")
        print(f"logic_flops = {logic['flops']}")
    report("locked", running, running_blocks, logic and logic["locked"])
    report("standby", idle, idle_blocks, logic and logic["standby"])
    print(f"run_minutes = {(time.monotonic() - began) / 60:.2f}")
    if missing:
        raise missing


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice.SimulationError, logic_power.LogicPowerError) as problem:
        print(f"power bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
