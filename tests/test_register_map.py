# ------------------------------------------------------------------------------
# test_register_map.py    register map document and its Icarus bench
# ------------------------------------------------------------------------------

import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from logic.register_map import DOCUMENT, ROOT, RegisterMapError, load, parse, parse_states

CASES = Path(__file__).parent / "cases"
BUILD = ROOT / "build" / "register_map"


def run_bench(document, name):
    from cocotb_tools.runner import get_results, get_runner

    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel="pll_ctrl", build_dir=BUILD,
                 timescale=("1ps", "1ps"), always=True)
    environment = {"REGISTER_MAP": str(document),
                   "PYTHONPATH": os.pathsep.join([str(ROOT)] + sys.path)}
    results = runner.test(test_module="logic.register_test", hdl_toplevel="pll_ctrl", build_dir=BUILD,
                          test_dir=BUILD / name, results_xml=str(BUILD / name / "results.xml"),
                          extra_env=environment, seed=1)
    return get_results(results)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def test_registers_match_the_document():
    assert run_bench(DOCUMENT, "document") == (3, 0)


def failures(name):
    """Failure messages of the bench's last run in BUILD/name."""
    root = ElementTree.parse(BUILD / name / "results.xml").getroot()
    return " ".join(failure.get("message", "") for failure in root.iter("failure"))


@pytest.mark.parametrize("old, new, message", [
    ("0x2      SEARCH    near_log2           7:4   RW      9 ", "0x2      SEARCH    near_log2           7:4   RW      10",
     "near_log2 is 9 after reset, the table gives 10"),
    ("0x1      BAND      band_value          4:0   WO      16     band code used under band_override\n", "",
     "port band_value of pll_regs is not in the register table"),
    ("Field               Bits  Access  Reset", "Field               Bits  Mode    Reset",
     "no table with the columns"),
])
def test_a_wrong_document_fails_the_bench(tmp_path, old, new, message):
    text = DOCUMENT.read_text()
    assert old in text
    document = tmp_path / "register_map.rst"
    document.write_text(text.replace(old, new))
    with pytest.raises(SystemExit):
        run_bench(document, "wrong_document")
    assert message in failures("wrong_document")


def test_an_absent_document_fails_the_bench(tmp_path):
    with pytest.raises(SystemExit):
        run_bench(tmp_path / "absent.rst", "absent_document")
    assert "no register map at" in failures("absent_document")


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

def test_known_table_reads_its_reset_bytes():
    registers = parse((CASES / "register_table.rst").read_text())
    assert [registers.read_reset(address) for address in range(16)] == [0x00, 0x10, 0x98, 0x46, 0x46, 0x10, 0x00] + [0] * 9
    assert registers.registers[0x4] == "RUN" and registers.address("TRIM") == 0x5
    field = registers.named("near_log2")
    assert (field.high, field.low, field.access, field.reset, field.mask) == (7, 4, "RW", 9, 0xF0)
    assert registers.named("chan").meaning.endswith("9.92 GHz (N = 31)")
    assert [field.name for field in registers.readable(0x5)] == ["trim_override", "offset", "trim"]


def test_project_document_parses_with_every_state():
    registers, states = load()
    assert states["OFF"] == 0 and states["LOCKED"] == 6 and states["FAIL"] == 9 and len(states) == 10
    assert registers.read_reset(0x2) == 0x98


@pytest.mark.parametrize("old, new, message", [
    ("0x2      SEARCH    near_log2           7:4   RW      9 ",
     "0x2      SEARCH    near_log2           7:4   RW      9x", "decimal"),
    ("0x2      SEARCH    near_log2           7:4   RW      9 ",
     "0x2      SEARCH    near_log2           7:4   RW      16", "does not fit"),
    ("0x3      LOCK      windows_needed      6:4   RW ", "0x3      LOCK      windows_needed      6:4   RX ", "access"),
    ("0x3      LOCK      windows_needed      6:4 ", "0x3      LOCK      windows_needed      4:6 ", "backwards"),
    ("0x3      LOCK      windows_needed      6:4 ", "0x3      LOCK      windows_needed      6:3 ", "readable fields"),
    ("0x4      RUN  ", "0x4      TRIM ", "two register names"),
    ("0x4      RUN  ", "0xG      RUN  ", "address"),
    ("0x6      STATUS    locked              0     RO      0 ", "0x6      STATUS    locked              0     RO        ",
     "no Reset"),
    ("0x6      STATUS    locked   ", "0x6      STATUS  x locked   ", "between columns"),
    ("0x1      BAND      band                4:0   RO      16",
     "0x1      BAND      reserved            4:0   RO      0 ", "no RO field"),
])
def test_garbled_tables_fail(old, new, message):
    text = (CASES / "register_table.rst").read_text()
    assert old in text
    with pytest.raises(RegisterMapError, match=message):
        parse(text.replace(old, new, 1))


def test_missing_field_fails():
    lines = (CASES / "register_table.rst").read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith("0x0      CTRL      standby ")]
    assert len(kept) == len(lines) - 1
    with pytest.raises(RegisterMapError, match="bit 1 of 0x0 has 0 readable fields"):
        parse("".join(kept))


def test_missing_address_fails():
    text = (CASES / "register_table.rst").read_text().replace("0x7-0xF", "0x8-0xF")
    with pytest.raises(RegisterMapError, match="address 0x7 is not in the table"):
        parse(text)


def test_no_table_fails(tmp_path):
    with pytest.raises(RegisterMapError, match="no table"):
        parse("Registers\n=========\n\nThe table is not here.\n")
    with pytest.raises(RegisterMapError, match="no register map"):
        load(tmp_path / "absent.rst")


def test_unclosed_table_fails():
    text = (CASES / "register_table.rst").read_text()
    with pytest.raises(RegisterMapError, match="closing border"):
        parse(text.rstrip().rsplit("\n", 1)[0])


def test_garbled_state_table_fails():
    text = ("====  =====  =======\n"
            "Code  State  Meaning\n"
            "====  =====  =======\n"
            "1     OFF    off\n"
            "1     BIAS   bias\n"
            "====  =====  =======\n")
    assert parse_states(text.replace("1     BIAS", "2     BIAS")) == {"OFF": 1, "BIAS": 2}
    with pytest.raises(RegisterMapError, match="listed twice"):
        parse_states(text)
    with pytest.raises(RegisterMapError, match="state code"):
        parse_states(text.replace("1     OFF", "x     OFF"))
