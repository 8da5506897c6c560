# ------------------------------------------------------------------------------
# logic_power.py    pll_ctrl power from yosys and OpenSTA
# ------------------------------------------------------------------------------
"""Power of the logic before its own flow exists: pll_ctrl synthesised onto the
kit's standard cells at the typical corner, ideal clocks and no wires, and
OpenSTA's report_power at a stated activity for each state of the synthesizer."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from benches.spice import ROOT

RTL = ROOT / "rtl"
TOP = "pll_ctrl"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CLOCK_NS = 12.5                     # clk80, and fbclk = 9.92 GHz / 31 / 4 when locked

# Activity in transitions a clk80 cycle on every net but the clocks, which
# OpenSTA clocks at two transitions a period. Locked, the band counter, its
# synchronisers and the lock monitor's window counters step every cycle (a
# binary counter of n bits makes about 2/n transitions a bit a cycle) while the
# sequencer, the registers, band and trim stay still, so OpenSTA's own default
# input rate of 0.1 is used for every net. Standby stops fbclk with the
# divider, and only the wake path and the synchronisers see the odd edge.
# Standby also shuts the clock gate of the blocks idle there.
STATES = {
    "locked":  {"clocks": ("clk80", "fbclk"), "activity": 0.1,  "gate_shut": False},
    "standby": {"clocks": ("clk80",),         "activity": 0.01, "gate_shut": True},
}
GATED_NET   = "clk80_gated"
STOPPED_NET = "clk80_stopped"
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
COMPONENTS = ("internal", "switching", "leakage")
TOLERANCE = 0.02                    # the report rounds to four digits

PROBLEM = re.compile(r"^(Error|.*\bnot found\b|.*black box).*$", re.M | re.I)


class LogicPowerError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def parse_power(text):
    """Groups of a report_power -format json, in W; the rows must add up."""
    try:
        report = json.loads(text)
    except json.JSONDecodeError as problem:
        raise LogicPowerError(f"the power report is no JSON: {problem}") from None
    if not isinstance(report, dict):
        raise LogicPowerError("the power report is no table of groups")
    groups = {}
    for name in GROUPS + ("Total",):
        row = report.get(name)
        if not isinstance(row, dict):
            raise LogicPowerError(f"the power report has no group {name}")
        values = {}
        for part in COMPONENTS + ("total",):
            value = row.get(part)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise LogicPowerError(f"{name} {part} power reads {value!r}")
            values[part] = float(value)
        if not _close(values["total"], sum(values[part] for part in COMPONENTS)):
            raise LogicPowerError(f"{name}: the components do not add up to its total")
        groups[name] = values
    for part in COMPONENTS + ("total",):
        if not _close(groups["Total"][part], sum(groups[name][part] for name in GROUPS)):
            raise LogicPowerError(f"the groups do not add up to the total {part} power")
    if groups["Total"]["total"] <= 0:
        raise LogicPowerError("the power report reads no power at all")
    return groups


def _close(value, expected):
    return abs(value - expected) <= TOLERANCE * max(abs(expected), abs(value)) + 1e-12


def parse_cells(log):
    """Cell and flip-flop counts from the last stat of a yosys log."""
    stats = log.split("Printing statistics")[-1]
    found = re.findall(r"^\s*(\d+)\s+(?:[\d.Ee+-]+\s+)?cells\s*$", stats, re.M)
    if not found:
        raise LogicPowerError("the yosys log holds no cell count")
    flops = re.findall(r"^\s*(\d+)\s+(?:[\d.Ee+-]+\s+)?sg13g2_s?df\w*\s*$", stats, re.M)
    return int(found[-1]), sum(int(count) for count in flops)


# ------------------------------------------------------------------------------
# Shut clock gate
# ------------------------------------------------------------------------------

def stop_gated_clock(netlist, clock="clk80", gated=GATED_NET, stopped=STOPPED_NET):
    """The netlist with the gate's clock input moved onto an undriven net.

    OpenSTA 3.1 crashes in report_power when a constant reaches the clock
    network (case analysis or a tie on the gate), so the shut gate is modelled
    by cutting it off the clock instead. Its flip-flops then see the global
    activity like every other idle net."""
    cells = re.findall(r"^\s*(\w+)\s+(\S+)\s*\((.*?)\);", netlist, re.M | re.S)
    found = [(kind, name, body) for kind, name, body in cells
             if re.search(rf"\.\w+\(\s*{gated}\s*\)", body) and re.search(rf"\.\w+\(\s*{clock}\s*\)", body)]
    if len(found) != 1:
        raise LogicPowerError(f"the netlist holds {len(found)} cells that gate {clock} onto {gated}, not one")
    kind, name, body = found[0]
    cut = re.sub(rf"(\.\w+\(\s*){clock}(\s*\))", rf"\g<1>{stopped}\g<2>", body)
    declared = re.search(rf"^(\s*)wire\s+{gated}\s*;", netlist, re.M)
    if declared is None:
        raise LogicPowerError(f"the netlist declares no wire {gated}")
    text = netlist.replace(body, cut, 1)
    return text.replace(declared.group(0), f"{declared.group(0)}\n{declared.group(1)}wire {stopped};", 1)


# ------------------------------------------------------------------------------
# Synthesis and timing
# ------------------------------------------------------------------------------

def liberty():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LogicPowerError("PDK_ROOT is not set")
    path = Path(root) / LIBERTY
    if not path.exists():
        raise LogicPowerError(f"no Liberty file at {path}")
    return path


def sources(rtl=RTL, top=TOP):
    files = sorted(Path(rtl).glob("*.sv"))
    if not files:
        raise LogicPowerError(f"no SystemVerilog in {rtl}, so the logic has nothing to estimate")
    if not any(re.search(rf"^\s*module\s+{top}\b", path.read_text(), re.M) for path in files):
        raise LogicPowerError(f"no module {top} in {rtl}")
    return files


def _tool(command, folder, name):
    try:
        done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise LogicPowerError(f"{command[0]} is not on PATH") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(output)
    problem = PROBLEM.search(output)
    if done.returncode != 0 or problem:
        where = problem.group(0).strip() if problem else f"exit {done.returncode}"
        raise LogicPowerError(f"{command[0]} failed ({where}); see {folder / name}.out")
    return output


def synthesize(folder, files, library, top=TOP):
    script = [f"read_liberty -lib {library}",
              f"read_slang {' '.join(str(path) for path in files)} --top {top}",
              f"hierarchy -check -top {top}",
              f"synth -top {top} -flatten",
              f"dfflibmap -liberty {library}",
              f"abc -liberty {library}",
              "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
              "setundef -zero",
              "opt_clean -purge",
              f"stat -liberty {library}",
              "check -assert",
              "write_verilog -noattr -noexpr -nohex -nodec netlist.v"]
    (folder / "synth.ys").write_text("\n".join(script) + "\n")
    _tool(["yosys", "-q", "-l", "yosys.log", "synth.ys"], folder, "yosys")
    netlist = folder / "netlist.v"
    if not netlist.exists():
        raise LogicPowerError("yosys wrote no netlist")
    if re.search(r"^\s*\\?\$_", netlist.read_text(), re.M):
        raise LogicPowerError("the netlist holds cells that were not mapped onto the kit")
    return netlist, *parse_cells((folder / "yosys.log").read_text())


def power(folder, netlist, library, state, top=TOP):
    setting = STATES[state]
    if setting["gate_shut"]:
        shut = folder / f"netlist_{state}.v"
        shut.write_text(stop_gated_clock(netlist.read_text()))
        netlist = shut
    script = [f"read_liberty {library}", f"read_verilog {netlist.name}", f"link_design {top}"]
    for clock in setting["clocks"]:
        script.append(f"create_clock -name {clock} -period {CLOCK_NS} [get_ports {clock}]")
    script += [f"set_power_activity -global -activity {setting['activity']}",
               'puts "instances [llength [get_cells *]]"',
               f"report_power -digits 4 -format json > power_{state}.json"]
    (folder / f"power_{state}.tcl").write_text("\n".join(script) + "\n")
    output = _tool(["sta", "-no_splash", "-exit", f"power_{state}.tcl"], folder, f"sta_{state}")
    found = re.search(r"^instances (\d+)$", output, re.M)
    if not found:
        raise LogicPowerError("OpenSTA did not count the instances")
    report = folder / f"power_{state}.json"
    if not report.exists():
        raise LogicPowerError(f"OpenSTA wrote no {report.name}")
    return parse_power(report.read_text()), int(found.group(1))


def estimate(folder, rtl=RTL):
    """Logic power in mW by state, with the cell and flip-flop counts."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = sources(rtl)
    library = liberty()
    netlist, cells, flops = synthesize(folder, files, library)
    result = {"cells": cells, "flops": flops}
    for state in STATES:
        groups, instances = power(folder, netlist, library, state)
        if instances != cells:
            raise LogicPowerError(f"OpenSTA sees {instances} instances, yosys mapped {cells}")
        result[state] = groups["Total"]["total"] * 1e3
    return result


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "logic_power"
    result = estimate(folder)
    print(f"logic_cells = {result['cells']}")
    print(f"logic_flops = {result['flops']}")
    for state in STATES:
        print(f"logic_{state}_mw = {result[state]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except LogicPowerError as problem:
        print(f"logic power failed: {problem}", file=sys.stderr)
        sys.exit(1)
