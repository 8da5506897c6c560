# ------------------------------------------------------------------------------
# test_power_logic.py    reading OpenSTA power reports and yosys logs
# ------------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from benches.logic_power import LogicPowerError, parse_cells, parse_power, sources, stop_gated_clock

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


# ------------------------------------------------------------------------------
# Shut clock gate
# ------------------------------------------------------------------------------

GATED = """module pll_ctrl (clk80, d, q);
  input clk80;
  wire clk80_gated;
  wire latched;
  sg13g2_dlhq_1 _10_ (
    .D(d),
    .GATE(clk80),
    .Q(latched)
  );
  sg13g2_and2_1 _11_ (
    .A(clk80),
    .B(latched),
    .X(clk80_gated)
  );
  sg13g2_dfrbpq_1 _12_ (
    .CLK(clk80_gated),
    .D(d),
    .Q(q)
  );
endmodule
"""


def test_shut_gate_leaves_only_its_own_clock_input():
    text = stop_gated_clock(GATED)
    assert "wire clk80_stopped;" in text
    assert ".A(clk80_stopped)" in text
    # the latch and the gated flip-flop keep their nets
    assert ".GATE(clk80)" in text and ".CLK(clk80_gated)" in text
    assert text.count("clk80_stopped") == 2


def test_shut_gate_with_the_clock_on_the_other_input():
    swapped = GATED.replace(".A(clk80),\n    .B(latched)", ".A(latched),\n    .B(clk80)")
    text = stop_gated_clock(swapped)
    assert ".B(clk80_stopped)" in text and ".A(latched)" in text


def test_netlist_without_or_with_two_gates_fails():
    with pytest.raises(LogicPowerError):
        stop_gated_clock(GATED.replace("clk80_gated", "clk80_free"))
    second = GATED.replace("endmodule", "  sg13g2_and2_1 _13_ (\n    .A(clk80),\n    .B(d),\n    .X(clk80_gated)\n  );\nendmodule")
    with pytest.raises(LogicPowerError):
        stop_gated_clock(second)
    with pytest.raises(LogicPowerError):
        stop_gated_clock(GATED.replace("  wire clk80_gated;\n", ""))
