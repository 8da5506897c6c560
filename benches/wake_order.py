# ------------------------------------------------------------------------------
# wake_order.py    standby and wake order of pll_seq, from Icarus
# ------------------------------------------------------------------------------

import re
import subprocess

from benches.measure import MeasureError
from benches.spice import ROOT, SimulationError

SOURCES = [ROOT / "benches" / "wake_order.sv", ROOT / "rtl" / "pll_seq.sv"]

# pll_seq outputs and the synthesizer pins they drive
PINS = {"en_bias": "en_bias", "en_vco": "en_vco", "en_div": "en_rf", "en_cp": "en_cp", "en_out": "en_out",
        "hold": "hold", "precharge": "precharge", "restart_req": "req"}
SPAN = 12                          # clk80 cycles read after each standby edge

LINE = re.compile(r"cycle (\d+) standby ([01]) locked ([01])((?: \w+ \S+)+)\s*$")


def simulate(folder):
    """Run the sequencer's testbench in Icarus; its printed cycles."""
    folder = folder.resolve()
    image = folder / "wake_order.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "wake_order", *map(str, SOURCES)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise SimulationError(f"iverilog failed on the wake order:\n{built.stdout}{built.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "wake_order.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "done" not in ran.stdout.split():
        raise SimulationError(f"the wake order testbench did not finish (see {folder / 'wake_order.log'})")
    return ran.stdout


def cycles(text):
    """Levels after each clk80 edge, with the standby input that edge sampled."""
    found = []
    for line in text.splitlines():
        if not line.startswith("cycle"):
            continue
        match = LINE.match(line)
        if not match:
            raise MeasureError(f"unreadable cycle line: {line!r}")
        words = match.group(4).split()
        levels = dict(zip(words[::2], words[1::2]))
        if set(levels) != set(PINS) or any(level not in ("0", "1") for level in levels.values()):
            raise MeasureError(f"controls missing or unknown in: {line!r}")
        found.append({"cycle": int(match.group(1)), "standby": int(match.group(2)), "locked": int(match.group(3)),
                      **{PINS[name]: int(level) for name, level in levels.items()}})
    if not found or [row["cycle"] for row in found] != list(range(found[0]["cycle"], found[0]["cycle"] + len(found))):
        raise MeasureError("the cycles are missing or out of order")
    return found


def order(rows, entering, span=SPAN):
    """Levels before the first standby edge of the given direction that follows lock,
    and the changes after it as {pin: [(cycle, level)]}, cycles counted from that edge,
    up to span cycles or the next change of standby."""
    want = 1 if entering else 0
    first = next((k for k, row in enumerate(rows) if row["locked"]), None)
    if first is None:
        raise MeasureError("the sequencer never locked")
    edge = next((k for k in range(max(first, 1), len(rows))
                 if rows[k]["standby"] == want and rows[k - 1]["standby"] != want), None)
    if edge is None or edge + span > len(rows):
        raise MeasureError(f"no standby {'entry' if entering else 'exit'} with {span} cycles after it")
    initial = {pin: rows[edge - 1][pin] for pin in PINS.values()}
    changes = {pin: [] for pin in PINS.values()}
    for k in range(edge, edge + span):
        if rows[k]["standby"] != want:
            break
        for pin in PINS.values():
            if rows[k][pin] != rows[k - 1][pin]:
                changes[pin].append((k - edge, rows[k][pin]))
    return initial, changes


def first_change(changes, pin, level):
    """Cycle of the first change of pin to level."""
    for cycle, new in changes.get(pin, []):
        if new == level:
            return cycle
    raise MeasureError(f"{pin} never goes to {level} in the order read from the logic")
