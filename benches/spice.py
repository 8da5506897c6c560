# ------------------------------------------------------------------------------
# spice.py    ngspice runs for the command benches
# ------------------------------------------------------------------------------
"""Writes a deck around the corner's header and cells, runs ngspice in batch
mode and reads back the columns that the deck wrote with wrdata."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"unable to open input file|no such command|too (few|many) parameters", re.I | re.M)


OPERATING_POINT = re.compile(r"operating point could not be simulated|transient op failed", re.I)
KLU_OPTION = re.compile(r"^(\s*\.?options?\b[^\n]*?)\s+klu\b([^\n]*)$", re.I | re.M)


class SimulationError(RuntimeError):
    pass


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


def operating_point_deck(text, raw):
    """The deck on the sparse solver with its analyses replaced by one .op written to raw."""
    deck = CONTROL.sub("", without_klu(text))
    if not deck.rstrip().lower().endswith(".end"):
        raise SimulationError("a deck without its .end line cannot be given an operating point run")
    body = deck.rstrip()[:-len(".end")]
    return body + f".control\nset filetype=ascii\nop\nwrite {raw}\n.endc\n.end\n"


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
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name, "-o", log.name], cwd=corner.folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    output = log.read_text(errors="replace") if log.exists() else ""
    return done.returncode, output


def run(corner, name, text):
    """Run one deck in the corner's folder; returns the log. Fails on any ngspice error.

    KLU misses the operating point of some whole-core decks that the sparse
    solver finds by dynamic gmin stepping, and which deck it misses moves with
    any change to the matrix. For such a deck the sparse solver finds the
    operating point alone (NAME_op), which is given back to the KLU deck as
    .nodeset, so the transient keeps KLU's speed; if that still fails, the deck
    runs on the sparse solver. The first log is kept as NAME_klu.log, and a
    comment line says what was done."""
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    status, output = _ngspice(corner, path, log, text)
    problem = ERROR.search(output)
    if (status != 0 or problem) and OPERATING_POINT.search(output) and KLU_OPTION.search(text):
        log.replace(corner.folder / f"{name}_klu.log")
        raw = corner.folder / f"{name}_op.raw"
        status, output = _ngspice(corner, corner.folder / f"{name}_op.sp", corner.folder / f"{name}_op.log",
                                  operating_point_deck(text, raw.name))
        if status == 0 and not ERROR.search(output) and raw.exists():
            print(f"# {name}: no operating point with KLU, run again from the sparse solver's as .nodeset", flush=True)
            status, output = _ngspice(corner, path, log, with_nodesets(text, nodesets(raw.read_text(errors="replace"))))
            problem = ERROR.search(output)
        if status != 0 or ERROR.search(output):
            print(f"# {name}: no operating point with KLU, run again on the sparse solver", flush=True)
            status, output = _ngspice(corner, path, log, without_klu(text))
        problem = ERROR.search(output)
    if status != 0 or problem:
        where = problem.group(0).strip() if problem else f"exit {status}"
        raise SimulationError(f"ngspice failed on {path} ({where}); see {log}")
    return output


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
