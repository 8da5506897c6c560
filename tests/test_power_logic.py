# ------------------------------------------------------------------------------
# test_power_logic.py    reading OpenSTA power reports and yosys logs
# ------------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from benches.logic_power import LogicPowerError, parse_cells, parse_power, sources

CASES = Path(__file__).parent / "cases"


def known():
    return (CASES / "logic_power_report.json").read_text()


# ------------------------------------------------------------------------------
# Power report
# ------------------------------------------------------------------------------

def test_known_report_reads_its_groups_in_watts():
    groups = parse_power(known())
    assert groups["Total"]["total"] == pytest.approx(7.8667e-05)
    assert groups["Sequential"]["internal"] == pytest.approx(7.5031e-05)
    assert groups["Combinational"]["switching"] == pytest.approx(9.5675e-07)
    assert groups["Total"]["leakage"] == pytest.approx(1.3556e-08)


def test_truncated_report_fails():
    with pytest.raises(LogicPowerError):
        parse_power((CASES / "logic_power_garbled.json").read_text())


def test_empty_or_plain_text_report_fails():
    for text in ("", "Group Internal Switching Leakage Total\nTotal 1e-4 1e-6 1e-8 1e-4\n", "[]"):
        with pytest.raises(LogicPowerError):
            parse_power(text)


@pytest.mark.parametrize("group, part, value", [
    ("Total", "total", 1.5734e-04),          # twice the sum of its parts
    ("Sequential", "internal", 3.7516e-05),  # a group that no longer adds up
    ("Clock", "leakage", -1e-9),
    ("Combinational", "switching", None),
])
def test_rows_that_do_not_add_up_fail(group, part, value):
    report = json.loads(known())
    report[group][part] = value
    with pytest.raises(LogicPowerError):
        parse_power(json.dumps(report))


def test_missing_group_fails():
    report = json.loads(known())
    del report["Pad"]
    with pytest.raises(LogicPowerError):
        parse_power(json.dumps(report))


def test_report_of_no_power_fails():
    report = json.loads(known())
    for row in report.values():
        for part in row:
            row[part] = 0.0
    with pytest.raises(LogicPowerError):
        parse_power(json.dumps(report))


# ------------------------------------------------------------------------------
# Synthesis log and sources
# ------------------------------------------------------------------------------

def test_counts_are_taken_from_the_last_stat():
    log = ("9. Printing statistics.\n   52 1.23E+03 cells\n        2   25.402   sg13g2_a21o_1\n"
           "       17   832.81   sg13g2_dfrbpq_1\n"
           "12. Printing statistics.\n       61 1.41E+03 cells\n        2   25.402   sg13g2_a21o_1\n"
           "       20   979.78   sg13g2_dfrbpq_1\n        3   150.1   sg13g2_sdfbbp_1\n"
           "        1   18.144   sg13g2_mux2_1\n")
    assert parse_cells(log) == (61, 23)
    assert parse_cells("Printing statistics.\n   17 cells\n   17 sg13g2_inv_1\n") == (17, 0)
    with pytest.raises(LogicPowerError):
        parse_cells("End of script.\n")


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(LogicPowerError):
        sources(tmp_path)
    (tmp_path / "other.sv").write_text("module other (input logic a);\nendmodule\n")
    with pytest.raises(LogicPowerError):
        sources(tmp_path)
    (tmp_path / "top.sv").write_text("module pll_ctrl (input logic clk80);\nendmodule\n")
    assert [path.name for path in sources(tmp_path)] == ["other.sv", "top.sv"]
