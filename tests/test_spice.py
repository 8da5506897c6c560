# ------------------------------------------------------------------------------
# test_spice.py    corner environment and wrdata reading
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches.spice import Corner, SimulationError, cells_in, columns, measures


def test_corner_refuses_a_run_outside_signoff():
    with pytest.raises(SimulationError, match="SIGNOFF_HEADER"):
        Corner({"SIGNOFF_NETLIST": "x", "SIGNOFF_DIR": "y", "SIGNOFF_CORNER": "tt"})


def test_corner_reads_its_supplies(tmp_path):
    corner = Corner({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                     "SIGNOFF_CORNER": "ss_125", "SIGNOFF_VDD": "1.14", "SIGNOFF_VCC": "2.375",
                     "SIGNOFF_TEMP": "125"})
    assert (corner.name, corner.vdd, corner.vcc, corner.temp) == ("ss_125", 1.14, 2.375, 125.0)


def test_columns_pairs_time_with_each_vector(tmp_path):
    path = tmp_path / "trace.txt"
    np.savetxt(path, [[0, 1, 0, 5], [1e-9, 2, 1e-9, 6]])
    t, a, b = columns(path, 2)
    assert list(t) == [0, 1e-9] and list(a) == [1, 2] and list(b) == [5, 6]


def test_columns_refuses_missing_or_misshapen_files(tmp_path):
    with pytest.raises(SimulationError, match="not written"):
        columns(tmp_path / "absent.txt", 1)
    path = tmp_path / "trace.txt"
    np.savetxt(path, [[0, 1, 0, 5]])
    with pytest.raises(SimulationError, match="columns"):
        columns(path, 3)


def test_measures_reads_values_and_skips_failures():
    log = "kvp = 3.1e+08\nfreq = failed\n  swing =  -0.25 at= 1e-9\n"
    assert measures(log) == {"kvp": 3.1e8, "swing": -0.25}


def test_cells_in_names_each_subcircuit(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* cells\n.SUBCKT VCO a b\nx1 a b c\n.ends\n.subckt pfd ref fb\n.ends\n")
    assert cells_in(path) == {"vco", "pfd"}
    with pytest.raises(FileNotFoundError):
        cells_in(tmp_path / "absent.spice")
