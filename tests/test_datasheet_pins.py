# ------------------------------------------------------------------------------
# test_datasheet_pins.py    datasheet pin tables against the sources
# ------------------------------------------------------------------------------

import re

from benches.spice import ROOT

DATASHEET = ROOT / "doc" / "datasheet.rst"


def core_pins():
    text = (ROOT / "circuits" / "synth.spice").read_text()
    header = re.search(r"^\.subckt synth (.*?)\n(?!\+)", text, re.S | re.M).group(1)
    return set(header.replace("\n+", " ").split())


def logic_ports():
    text = (ROOT / "rtl" / "pll_ctrl.sv").read_text()
    head = text[text.index("module pll_ctrl"):text.index(");")]
    return set(re.findall(r"(?:input|output)\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", head))


def table_names(section):
    """First-column names of the table in a section of the datasheet, ranges expanded."""
    text = DATASHEET.read_text()
    body = text[text.index(section):]
    body = body[:body.index("\n3.2 ") if "3.1" in section else body.index("\n4 ")]
    names = set()
    rules = 0
    for line in body.splitlines():
        if line.startswith("====="):
            rules += 1
            continue
        if rules != 2 or not line.strip() or line.startswith(" "):
            continue
        cell = line.split("  ")[0]
        for name in cell.split(", "):
            span = re.fullmatch(r"(\w+?)(\d+) to \1(\d+)", name)
            if span:
                names |= {f"{span.group(1)}{k}" for k in range(int(span.group(2)), int(span.group(3)) + 1)}
            else:
                names.add(name)
    return names


def test_core_pins_listed():
    pins = core_pins()
    assert {"ref", "lo_p", "b4", "t0", "vss"} <= pins
    assert table_names("3.1 Synthesizer core") == pins


def test_logic_ports_listed():
    ports = logic_ports()
    assert {"clk80", "rdata", "trim", "wide"} <= ports
    assert table_names("3.2 Control logic") == ports
