# ------------------------------------------------------------------------------
# test_datasheet_table.py    datasheet rows from signoff values
# ------------------------------------------------------------------------------

import importlib.util
import subprocess
import sys

import pytest

from benches.spice import ROOT

SCRIPT = ROOT / "doc" / "datasheet_table.py"
CASE = ROOT / "tests" / "cases" / "datasheet_values.csv"
CONFIG = ROOT / "signoff" / "pll.toml"

spec_loader = importlib.util.spec_from_file_location("datasheet_table", SCRIPT)
table = importlib.util.module_from_spec(spec_loader)
spec_loader.loader.exec_module(table)


FIELDS = ["row", "corner", "limit", "measured", "unit", "margin", "status", "source", "run"]


def typed_rows(tmp_path, *lines):
    """Rows of a values file written with signoff's header and the given lines."""
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return rows_of(path)[0]


def rows_of(values_path):
    config, corners, specs = table.load_config(CONFIG)
    values = table.read_values(values_path, config, corners, specs)
    rows, runs = table.table_rows([(config, corners, specs, values)], "test run")
    return {(row[0], row[1]): dict(zip(FIELDS, row)) for row in rows}, runs


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_margins_and_status():
    found, _ = rows_of(CASE)
    assert found[("coverage_9600", "tt")]["margin"] == "+5"
    assert found[("coverage_9600", "ss_125")]["margin"] == "+5"
    assert found[("lo_swing", "tt")]["margin"] == "+50"
    assert found[("lo_swing", "tt")]["source"] == "extracted"
    assert found[("spur", "tt")]["margin"] == "+20.16"
    offset = found[("static_offset", "tt")]
    assert (offset["margin"], offset["status"], offset["limit"]) == ("-1", "unmet", "within ±4.5")
    assert found[("bandwidth", "ff_m40")]["margin"] == "+0.5"
    assert found[("bandwidth", "ff_m40")]["source"] == "model"
    assert found[("jitter_stretch", "tt")]["status"] == "stretch, unmet"
    assert found[("spur", "ss_125")]["status"] == "not measured"
    assert found[("spur", "ss_125")]["run"] == ""


def test_every_row_at_its_corners():
    found, _ = rows_of(CASE)
    assert ("lock_tt", "tt") in found and ("lock_tt", "ss_125") not in found
    assert ("pump_mismatch", "tt") in found and ("pump_mismatch", "ff_m40") not in found
    assert all(("lock", corner) in found for corner in ("tt", "ss_125", "ff_m40"))


def test_worst_in_both_orders(tmp_path):
    text = CASE.read_text().splitlines()
    swapped = tmp_path / "values.csv"
    relock = [line for line in text if line.startswith("relock,")]
    rest = [line for line in text if not line.startswith("relock,")]
    swapped.write_text("\n".join(rest + relock[::-1]) + "\n")
    for path in (CASE, swapped):
        found, _ = rows_of(path)
        row = found[("relock", "tt")]
        assert (row["measured"], row["margin"], row["status"]) == ("620", "-120", "unmet")


def test_empty_netlist_is_shown_as_none(tmp_path):
    found = typed_rows(tmp_path, "logic_cases,tt,31,,", "logic_bench,tt,2,,")
    assert (found[("logic_cases", "tt")]["source"], found[("logic_cases", "tt")]["margin"]) == ("-", "+25")
    assert (found[("logic_bench", "tt")]["status"], found[("logic_bench", "tt")]["margin"]) == ("unmet", "-2")


def test_configured_is_the_benchs_own_source(tmp_path):
    found = typed_rows(tmp_path, "logic_cases,tt,31,,configured", "slack_setup,tt,4.4,ns,configured")
    assert found[("logic_cases", "tt")]["source"] == "rtl"
    assert found[("slack_setup", "tt")]["source"] == "extracted"
    with pytest.raises(table.TableError, match="configured"):
        typed_rows(tmp_path, "spur,tt,-50,dBc,configured")


def test_model_and_gain_benches_are_model_figures(tmp_path):
    found = typed_rows(tmp_path, "phase_margin,tt,67.66,deg,schematic", "jitter,ss_125,0.12,ps,schematic",
                       "spur,tt,-60,dBc,schematic", "bandwidth,tt,7.3,MHz,extracted")
    assert found[("phase_margin", "tt")]["source"] == "model"
    assert found[("jitter", "ss_125")]["source"] == "model"
    assert found[("bandwidth", "tt")]["source"] == "model"
    assert found[("spur", "tt")]["source"] == "schematic"


def test_long_values_are_shown_to_four_decimals(tmp_path):
    found = typed_rows(tmp_path, "spur,tt,-60.16,dBc,schematic", "spur,ss_125,-63.943217,dBc,schematic")
    assert found[("spur", "tt")]["measured"] == "-60.16"
    assert found[("spur", "ss_125")]["measured"] == "-63.9432"


def test_run_column_names_each_line(tmp_path):
    typed = tmp_path / "typed.csv"
    typed.write_text("row,where,value,unit,netlist,run\n"
                     "spur,tt,-50,dBc,schematic,pump bench at tt\n"
                     "spur,ss_125,-45,dBc,schematic,CI run\n"
                     "spur,ff_m40,-41,dBc,schematic,pump bench at tt\n")
    found, runs = rows_of(typed)
    assert [found[("spur", corner)]["run"] for corner in ("tt", "ss_125", "ff_m40")] == ["R1", "R2", "R1"]
    assert runs == ["pump bench at tt", "CI run"]


def test_rst_lines():
    config, corners, specs = table.load_config(CONFIG)
    values = table.read_values(CASE, config, corners, specs)
    lines = table.build([(config, corners, specs, values)], "test run", ["values.csv"])
    assert lines[0].startswith("This table is generated by doc/datasheet_table.py from values.csv")
    rules = [line for line in lines if set(line) <= {"=", " "} and line]
    assert len(rules) == 6


# ------------------------------------------------------------------------------
# Missing and garbled values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "row,corner,value,unit,netlist\nspur,tt,-50,dBc,schematic\n",
    "row,where,value,unit,netlist\nspur,tt,-50,dBc\n",
    "row,where,value,unit,netlist\nspur,tt,about -50,dBc,schematic\n",
    "row,where,value,unit,netlist\nspur,tt,nan,dBc,schematic\n",
    "row,where,value,unit,netlist\nspurs,tt,-50,dBc,schematic\n",
    "row,where,value,unit,netlist\nspur,hot,-50,dBc,schematic\n",
    "row,where,value,unit,netlist\nspur,tt,-50,dB,schematic\n",
    "row,where,value,unit,netlist\nspur,tt,-50,dBc,drawing\n",
    "row,where,value,unit,netlist\nlock_tt,ss_125,0.2,,schematic\n",
    "",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(table.TableError):
        rows_of(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(table.TableError):
        rows_of(tmp_path / "values.csv")
    done = subprocess.run([sys.executable, str(SCRIPT), str(CONFIG), str(tmp_path / "values.csv"),
                           "--run", "none", "--out", str(tmp_path / "rows.rst")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0 and "no values file" in done.stderr
    assert not (tmp_path / "rows.rst").exists()
