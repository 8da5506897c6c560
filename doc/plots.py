# ------------------------------------------------------------------------------
# plots.py    datasheet figures from sign-off run folders
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.measure import MeasureError
from benches.spice import SimulationError, columns
from benches.vco import CODES, TARGETS, VI_HIGH, VI_LOW, window_frequency
from model.noise import SOURCES, NoiseError, read_densities

CORNERS = ("tt", "ss_125", "ff_m40")
FIGURES = ROOT / "doc" / "figures"
DPI = 90
SIZE = (6.4, 3.6)


class PlotError(RuntimeError):
    pass


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, ha="left", va="bottom", wrap=True)


def save(figure, name):
    FIGURES.mkdir(parents=True, exist_ok=True)
    path = FIGURES / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path.relative_to(ROOT)}: {path.stat().st_size // 1024} kB")
    return path


def skip(name, reason):
    print(f"{name}: skipped, {reason}")


# ------------------------------------------------------------------------------
# VCO tuning
# ------------------------------------------------------------------------------

def band_table(folder):
    """Band ends (Hz) at vi 0.40 and 0.80 V from the band decks of one corner."""
    table = {}
    for code in CODES:
        ends = []
        for vi in (VI_LOW, VI_HIGH):
            t, tank, _ = columns(folder / f"band_{code:02d}_{vi * 100:.0f}.txt", 2)
            ends.append(window_frequency(t, tank))
        table[code] = tuple(ends)

    # the bench's own table, where written, must agree with the decks
    written = folder / "band_table.csv"
    if written.is_file():
        for line in written.read_text().splitlines()[1:]:
            code, low, high = line.split(",")
            for mine, theirs in zip(table[int(code)], (float(low), float(high))):
                if abs(mine - theirs) > 1e-5 * theirs:
                    raise PlotError(f"{written}: band {code} reads {theirs:.6e} Hz, the decks {mine:.6e} Hz")
    return table


def vco_tuning(runs, label):
    name = "vco_tuning.png"
    found = {}
    for corner in CORNERS:
        for run in runs:
            folder = run / "vco" / corner
            if folder.is_dir():
                try:
                    found[corner] = band_table(folder)
                except (SimulationError, MeasureError) as error:
                    print(f"{name}: {corner} left out, {error}")
                break
    if not found:
        return skip(name, "no corner has every band deck")

    figure, axes = plt.subplots(1, len(found), figsize=SIZE, sharey=True, squeeze=False)
    for axis, (corner, table) in zip(axes[0], found.items()):
        for code, (low, high) in table.items():
            axis.plot([VI_LOW, VI_HIGH], [low / 1e9, high / 1e9], lw=0.8,
                      color=plt.cm.viridis(code / max(CODES)))
        for target in TARGETS.values():
            axis.axhline(target / 1e9, color="black", lw=0.6, ls="--")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vi (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("VCO frequency (GHz)", fontsize=8)
    figure.subplots_adjust(left=0.1, right=0.98, top=0.9, bottom=0.27, wspace=0.08)
    caption(figure, f"Band ends at vi 0.40 and 0.80 V, vp 0.60 V, codes 0 (top) to 31, joined by lines; "
                    f"dashed 9.60 and 9.92 GHz. vco bench, schematic, {label}.")
    return save(figure, name)


# ------------------------------------------------------------------------------
# Lock transient
# ------------------------------------------------------------------------------

def read_traces(path):
    """Phase error (ps) by cycle of the transistor loop and of the model."""
    if not path.is_file():
        raise PlotError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: misshapen or not finite")
    return data[:, 0], data[:, 1]


def lock_transient(runs, label):
    name = "lock_transient.png"
    found = {}
    for corner in CORNERS:
        for run in runs:
            path = run / "loop" / corner / "model_phase_error.txt"
            if path.is_file():
                found[corner] = read_traces(path)
                break
    if not found:
        return skip(name, "no loop bench has written model_phase_error.txt")

    figure, axes = plt.subplots(1, len(found), figsize=SIZE, sharey=True, squeeze=False)
    for axis, (corner, (transistor, model)) in zip(axes[0], found.items()):
        cycles = np.arange(transistor.size)
        axis.plot(cycles, transistor, marker=".", lw=0.8, label="transistor loop")
        axis.plot(cycles, model, lw=0.8, ls="--", label="model")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("reference cycle", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("phase error (ps)", fontsize=8)
    axes[0][0].legend(fontsize=7)
    figure.subplots_adjust(left=0.1, right=0.98, top=0.9, bottom=0.25, wspace=0.08)
    caption(figure, f"Raw phase error by cycle after the 20 ps step, transistor loop (schematic) and "
                    f"z-domain model. loop bench, {label}.")
    return save(figure, name)


# ------------------------------------------------------------------------------
# Phase noise and jitter by source
# ------------------------------------------------------------------------------

JITTER_LINE = re.compile(r"^jitter (\w+) ([0-9.eE+-]+) fs$")


def read_summary(path):
    """Jitter (fs) by source and in total from a noise_summary.txt."""
    if not path.is_file():
        raise PlotError(f"{path} was not written")
    found = {}
    for line in path.read_text().splitlines():
        match = JITTER_LINE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    expected = set(SOURCES) | {"total"}
    if set(found) != expected:
        raise PlotError(f"{path}: jitter lines for {sorted(found)}, not {sorted(expected)}")
    return found


def noise_by_source(runs, label):
    name = "jitter_by_source.png"
    summaries, densities = {}, {}
    for corner in CORNERS:
        for run in runs:
            folder = run / "model" / corner
            if (folder / "noise_summary.txt").is_file():
                summaries[corner] = read_summary(folder / "noise_summary.txt")
                if (folder / "noise_density.txt").is_file():
                    densities[corner] = read_densities(folder / "noise_density.txt")
                break
    if not summaries:
        return skip(name, "no model bench has written noise_summary.txt")

    figure, axes = plt.subplots(1, 2 if densities else 1, figsize=SIZE, squeeze=False)
    bars = axes[0][0]
    height = 0.8 / len(summaries)
    places = np.arange(len(SOURCES))
    for number, (corner, found) in enumerate(summaries.items()):
        bars.barh(places + number * height, [found[source] for source in SOURCES], height,
                  label=f"{corner}, total {found['total']:.1f} fs")
    bars.set_yticks(places + height * (len(summaries) - 1) / 2, SOURCES, fontsize=7)
    bars.invert_yaxis()
    bars.set_xlabel("rms jitter, 10 kHz to 100 MHz (fs)", fontsize=8)
    bars.tick_params(labelsize=7)
    bars.legend(fontsize=7)
    bars.grid(alpha=0.3, axis="x")

    if densities:
        corner = "tt" if "tt" in densities else next(iter(densities))
        f, density = densities[corner]
        curves = axes[0][1]
        for source in (*SOURCES, "total"):
            if np.any(density[source] > 0):
                curves.semilogx(f, 10 * np.log10(np.maximum(density[source], 1e-30) / 2), lw=0.8,
                                label=source, color="black" if source == "total" else None)
        curves.set_ylim(bottom=-170)
        curves.set_title(f"L(f) at {corner}", fontsize=9)
        curves.set_xlabel("offset (Hz)", fontsize=8)
        curves.set_ylabel("dBc/Hz", fontsize=8)
        curves.tick_params(labelsize=7)
        curves.legend(fontsize=6, ncol=2)
        curves.grid(alpha=0.3)
        text = "Output phase noise by source and its integrated jitter"
    else:
        text = ("Integrated jitter by source (the run wrote no noise_density.txt, so no density is "
                "plotted)")
        print(f"{name}: no noise_density.txt in the run, jitter by source only")
    figure.subplots_adjust(left=0.14, right=0.98, top=0.9, bottom=0.25, wspace=0.35)
    caption(figure, f"{text}, reference excluded. model bench's estimate on schematic blocks, {label}.")
    return save(figure, name)


# ------------------------------------------------------------------------------
# Cold start and relock of the model
# ------------------------------------------------------------------------------

STATES = ("OFF", "BIAS", "START", "SEARCH", "ACQUIRE", "TRIM", "LOCKED", "STANDBY", "WAKE", "FAIL")
CONTROLS = ("en_vco", "en_cp", "hold", "restart_req", "flag_test", "locked")
RELOCK_LINE = re.compile(r"^(relock_[01]_vi_(?:low|high)_(?:up|dn)3)_ns = ([0-9.]+)$")


def read_trace(path):
    """A model bench trace (cold.npz or relock.npz): time, state, controls and its times."""
    if not path.is_file():
        raise PlotError(f"{path} was not written")
    import json
    with np.load(path, allow_pickle=False) as data:
        missing = {"t", "state", "times", *CONTROLS} - set(data.files)
        if missing:
            raise PlotError(f"{path}: no {', '.join(sorted(missing))}")
        trace = {name: np.asarray(data[name]) for name in ("t", "state", *CONTROLS)}
        times = json.loads(str(data["times"]))
    if trace["t"].ndim != 1 or trace["t"].size < 2 or np.any(np.diff(trace["t"]) <= 0):
        raise PlotError(f"{path}: time is not rising")
    if any(trace[name].shape != trace["t"].shape for name in trace):
        raise PlotError(f"{path}: traces differ in length")
    if np.any((trace["state"] < 0) | (trace["state"] >= len(STATES))):
        raise PlotError(f"{path}: a state outside the sequencer's")
    return trace, times


def slowest_relock(folder):
    """Name and time (ns) of the slowest relock case that the model bench printed."""
    log = folder / "command.log"
    if not log.is_file():
        raise PlotError(f"{log} was not written")
    cases = {}
    for line in log.read_text().splitlines():
        match = RELOCK_LINE.match(line.strip())
        if match:
            cases[match.group(1)] = float(match.group(2))
    if not cases:
        raise PlotError(f"{log}: no relock case was printed")
    name = max(cases, key=cases.get)
    return name, cases[name]


def state_entries(trace, since=0.0):
    """(time from since, state name) at every change of state."""
    t, state = trace["t"], trace["state"]
    changes = np.flatnonzero(np.diff(state)) + 1
    return [(t[0] - since, STATES[state[0]])] + [(t[k] - since, STATES[state[k]]) for k in changes]


def timing(runs, label, corner="tt"):
    name = "timing.png"
    for run in runs:
        folder = run / "model" / corner
        if (folder / "cold_0" / "cold.npz").is_file():
            break
    else:
        return skip(name, f"no model bench has written cold_0/cold.npz at {corner}")
    cold, cold_times = read_trace(folder / "cold_0" / "cold.npz")
    try:
        case, relock_ns = slowest_relock(folder)
        relock, relock_times = read_trace(folder / case / "relock.npz")
    except PlotError as error:
        print(f"{name}: relock left out, {error}")
        relock = None

    figure, axes = plt.subplots(1, 2 if relock else 1, figsize=SIZE, squeeze=False)
    start = axes[0][0]
    start.step(cold["t"] * 1e6, cold["state"], where="post", lw=0.9)
    for moment, state in state_entries(cold)[1:]:
        start.annotate(state, (moment * 1e6, STATES.index(state)), fontsize=6,
                       xytext=(2, 2), textcoords="offset points")
    start.set_yticks(range(len(STATES)), STATES, fontsize=6)
    start.set_xlabel("time from reset (us)", fontsize=8)
    start.set_title(f"cold start, 9.60 GHz, LOCKED from {cold_times['t_locked'] * 1e6:.2f} us", fontsize=8)
    start.tick_params(labelsize=7)
    start.grid(alpha=0.3)

    if relock:
        wake = relock_times["t_wake"]
        window = (relock["t"] >= wake - 50e-9) & (relock["t"] <= wake + 1.2e-6)
        axis = axes[0][1]
        for number, control in enumerate(CONTROLS):
            axis.step((relock["t"][window] - wake) * 1e9, 1.5 * number + 0.9 * relock[control][window],
                      where="post", lw=0.8)
        axis.axvline(relock_ns, color="black", ls="--", lw=0.6)
        axis.set_yticks([1.5 * number + 0.45 for number in range(len(CONTROLS))], CONTROLS, fontsize=6)
        axis.set_xlabel("time from wake (ns)", fontsize=8)
        axis.set_title(f"relock {case}, settled {relock_ns:.1f} ns", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    figure.subplots_adjust(left=0.12, right=0.98, top=0.9, bottom=0.25, wspace=0.4)
    caption(figure, f"Sequencer states of a cold start and the controls of the slowest relock at {corner} "
                    f"(dashed, settled to 1 ppm and 10 ps), logic in Icarus around the model on schematic "
                    f"blocks. model bench, {label}.")
    return save(figure, name)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet figures from sign-off run folders")
    parser.add_argument("runs", nargs="+", type=Path,
                        help="sign-off spec folders (build/signoff/pll/spec), searched in order")
    parser.add_argument("--run", required=True, help="the run named in every caption")
    args = parser.parse_args(argv)
    for run in args.runs:
        if not run.is_dir():
            raise PlotError(f"{run} is no run folder")

    made = [vco_tuning(args.runs, args.run), lock_transient(args.runs, args.run),
            noise_by_source(args.runs, args.run), timing(args.runs, args.run)]
    print(f"{sum(path is not None for path in made)} of {len(made)} figures made")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, SimulationError, MeasureError, NoiseError) as problem:
        print(f"datasheet plots failed: {problem}", file=sys.stderr)
        sys.exit(1)
