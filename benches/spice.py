# ------------------------------------------------------------------------------
# spice.py    ngspice runs for the command benches
# ------------------------------------------------------------------------------
"""Writes a deck around the corner's header and cells, runs ngspice in batch
mode and reads back the columns that the deck wrote with wrdata."""

import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"unable to open input file|no such command|too (few|many) parameters", re.I | re.M)


OPERATING_POINT = re.compile(r"operating point could not be simulated|transient op failed", re.I)
KLU_OPTION = re.compile(r"^(\s*\.?options?\b[^\n]*?)\s+klu\b([^\n]*)$", re.I | re.M)
NOMINAL_TEMP = 27.0                 # where a temperature sweep for an operating point starts
TEMP_STEP = 15.0


class SimulationError(RuntimeError):
    pass


def say(line):
    """One line on stdout in a single write, so that lines printed from a bench's threads
    never run into each other; a figure line cut by another would be lost."""
    sys.stdout.write(line + "\n")
    sys.stdout.flush()


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------

class Corner:
    """The corner that signoff hands a command bench through its environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
                   if not environ.get(name)]
        if missing:
            raise SimulationError("not started by signoff: " + ", ".join(missing) + " unset "
                                  "(run it as 'signoff sim signoff/pll.toml BENCH --corner tt')")
        self.name = environ["SIGNOFF_CORNER"]
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.temp = float(environ.get("SIGNOFF_TEMP", "27"))
        self.vdd = float(environ.get("SIGNOFF_VDD", "1.2"))
        self.vcc = float(environ.get("SIGNOFF_VCC", "2.5"))
        self.seed = environ.get("SIGNOFF_SEED", "")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck(corner, title, body, parents=()):
    """A whole deck: title, the corner's header and cells, parent netlists, body."""
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / parent}" for parent in parents]
    return "\n".join(lines) + "\n" + body.strip("\n") + "\n.end\n"


def without_klu(text):
    """The deck with KLU taken out of its option lines; a line left with no option goes."""
    kept = KLU_OPTION.sub(lambda match: match.group(1) + match.group(2), text)
    return re.sub(r"(?im)^\s*\.?options?\s*$\n?", "", kept)


CONTROL = re.compile(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*\n?")


def operating_point_deck(text, raw, temperature=None):
    """The deck on the sparse solver with its analyses replaced by one .op written to raw.

    With a temperature, a DC sweep of temperature from NOMINAL_TEMP to it takes
    the place of the .op, each point starting from the one before."""
    deck = CONTROL.sub("", without_klu(text))
    if not deck.rstrip().lower().endswith(".end"):
        raise SimulationError("a deck without its .end line cannot be given an operating point run")
    body = deck.rstrip()[:-len(".end")]
    analysis = "op"
    if temperature is not None:
        steps = max(1, int(np.ceil(abs(temperature - NOMINAL_TEMP) / TEMP_STEP)))
        # a step a hair short of the span, so the sweep's last point is not lost to rounding
        step = (temperature - NOMINAL_TEMP) / steps * (1 - 1e-9)
        analysis = f"dc temp {NOMINAL_TEMP:g} {temperature:g} {step:.10g}"
    return body + f".control\nset filetype=ascii\n{analysis}\nwrite {raw}\n.endc\n.end\n"


def deck_temperature(corner, text):
    """The temperature a deck runs at: its own last .temp line, else the corner's."""
    found = re.findall(r"(?im)^\s*\.temp\s+([-+0-9.eE]+)", text)
    return float(found[-1]) if found else corner.temp


def last_point(raw_text, temperature):
    """A one-point rawfile of the last point of a temperature sweep, which must lie at temperature."""
    lines = raw_text.splitlines()
    try:
        first, values = lines.index("Variables:"), lines.index("Values:")
    except ValueError:
        raise SimulationError("the sweep's rawfile lacks its Variables or Values section") from None
    header = [line.split() for line in lines[first + 1:values]]
    numbers = " ".join(lines[values + 1:]).split()
    count = len(header)
    if count < 2 or len(header[0]) < 2 or "sweep" not in header[0][1].lower() or \
            not numbers or len(numbers) % (count + 1) != 0:
        raise SimulationError(f"the sweep's rawfile holds {len(numbers)} numbers for {count} variables")
    point = numbers[-count:]
    if abs(float(point[0]) - temperature) > 0.01:
        raise SimulationError(f"the sweep ended at {float(point[0]):g} C, not at {temperature:g} C")
    names = "\n".join(f"\t{index}\t{' '.join(words[1:])}" for index, words in enumerate(header[1:]))
    return "Variables:\n" + names + "\nValues:\n 0\t" + "\n\t".join(point[1:]) + "\n"


def nodesets(raw_text):
    """.nodeset lines for every circuit node of a one-point ASCII rawfile."""
    lines = raw_text.splitlines()
    try:
        first, values = lines.index("Variables:"), lines.index("Values:")
    except ValueError:
        raise SimulationError("the operating point rawfile lacks its Variables or Values section") from None
    names = [line.split()[1] for line in lines[first + 1:values] if len(line.split()) >= 3]
    numbers = " ".join(lines[values + 1:]).split()
    if len(names) < 1 or len(numbers) != len(names) + 1:
        raise SimulationError(f"the operating point rawfile holds {len(numbers) - 1} values for {len(names)} names")
    kept = []
    for name, value in zip(names, numbers[1:]):
        node = name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name
        if "#" in node or "(" in node or "@" in node or "[" in node:
            continue
        kept.append(f".nodeset v({node})={float(value):.9g}")
    return kept


def with_nodesets(text, lines):
    """The deck with .nodeset lines ahead of its first .control block, or of .end."""
    marker = re.search(r"(?im)^\.control\b", text) or re.search(r"(?im)^\.end\s*$", text)
    if marker is None:
        raise SimulationError("a deck without .control or .end cannot take nodesets")
    return text[:marker.start()] + "\n".join(lines) + "\n" + text[marker.start():]


def _ngspice(corner, path, log, text):
    """One batch run of ngspice; its CPU and wall seconds are added to the folder's runs.tsv."""
    path.write_text(text)
    began = time.monotonic()
    process = subprocess.Popen(["ngspice", "-b", path.name, "-o", log.name], cwd=corner.folder,
                               stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    record_run(corner.folder, path.stem, usage.ru_utime + usage.ru_stime, time.monotonic() - began)
    output = log.read_text(errors="replace") if log.exists() else ""
    return process.returncode, output


RUNS = "runs.tsv"
_RUNS_LOCK = threading.Lock()


def record_run(folder, name, cpu_s, wall_s):
    """A line of the folder's runs.tsv: deck, CPU seconds, wall seconds."""
    with _RUNS_LOCK, open(Path(folder) / RUNS, "a") as table:
        table.write(f"{name}\t{cpu_s:.1f}\t{wall_s:.1f}\n")


def run(corner, name, text):
    """Run one deck in the corner's folder; returns the log. Fails on any ngspice error.

    KLU misses the operating point of some whole-core decks that the sparse
    solver finds by dynamic gmin stepping, and which deck it misses moves with
    any change to the matrix. For such a deck the sparse solver finds the
    operating point alone (NAME_op), which is given back to the KLU deck as
    .nodeset, so the transient keeps KLU's speed; if that still fails, the deck
    runs on the sparse solver with the same nodesets, and then on the sparse
    solver alone (the transient's own operating point can miss where the .op of
    the same deck converged: the restart bench's settle deck at tt, CI run of
    commit db11a75). A deck away from 27 C whose operating point the sparse
    solver misses too takes it from a DC sweep of temperature that starts at
    27 C (NAME_sweep), and then runs as above with those nodesets, without the
    bare sparse run. The first log is kept as NAME_klu.log, and a comment line
    says what was done."""
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    status, output = _ngspice(corner, path, log, text)
    problem = ERROR.search(output)
    if (status != 0 or problem) and OPERATING_POINT.search(output) and KLU_OPTION.search(text):
        log.replace(corner.folder / f"{name}_klu.log")
        point, swept = _sparse_point(corner, name, text), False
        temperature = deck_temperature(corner, text)
        if point is None and abs(temperature - NOMINAL_TEMP) > 0.5:
            point, swept = _swept_point(corner, name, text, temperature), True
        if point is not None:
            source = f"the last point of a temperature sweep from {NOMINAL_TEMP:g} C" if swept \
                else "the sparse solver's operating point"
            say(f"# {name}: no operating point with KLU, run again with {source} as .nodeset")
            status, output = _ngspice(corner, path, log, with_nodesets(text, point))
        sparse = without_klu(text)
        if point is not None and (status != 0 or ERROR.search(output)):
            say(f"# {name}: no operating point with KLU, run again on the sparse solver with those nodesets")
            status, output = _ngspice(corner, path, log, with_nodesets(sparse, point))
        if point is None or ((status != 0 or ERROR.search(output)) and not swept):
            say(f"# {name}: no operating point, run again on the sparse solver alone")
            status, output = _ngspice(corner, path, log, sparse)
        problem = ERROR.search(output)
    if status != 0 or problem:
        where = problem.group(0).strip() if problem else f"exit {status}"
        raise SimulationError(f"ngspice failed on {path} ({where}); see {log}")
    return output


def _sparse_point(corner, name, text):
    """.nodeset lines from the sparse solver's operating point of the deck, or None."""
    raw = corner.folder / f"{name}_op.raw"
    status, output = _ngspice(corner, corner.folder / f"{name}_op.sp", corner.folder / f"{name}_op.log",
                              operating_point_deck(text, raw.name))
    if status != 0 or ERROR.search(output) or not raw.exists():
        return None
    return nodesets(raw.read_text(errors="replace"))


def _swept_point(corner, name, text, temperature):
    """.nodeset lines from the last point of a temperature sweep from 27 C, or None."""
    raw = corner.folder / f"{name}_sweep.raw"
    status, output = _ngspice(corner, corner.folder / f"{name}_sweep.sp", corner.folder / f"{name}_sweep.log",
                              operating_point_deck(text, raw.name, temperature))
    if status != 0 or ERROR.search(output) or not raw.exists():
        return None
    try:
        return nodesets(last_point(raw.read_text(errors="replace"), temperature))
    except SimulationError as problem:
        say(f"# {name}: temperature sweep not used: {problem}")
        return None


def cells_in(netlist):
    """Names of the subcircuits that a netlist defines, in lower case."""
    names = set()
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return names


def measures(log):
    """The values of .meas lines in a log, by name; a failed measure is left out."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)", log):
        found[name.lower()] = float(value)
    return found


def columns(path, count):
    """wrdata output as arrays: time, then the count vectors written after it."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise SimulationError(f"{path} has {data.shape[1]} columns, expected {2 * count}")
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(count)]
