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


# ------------------------------------------------------------------------------
# Operating point without KLU
# ------------------------------------------------------------------------------

from benches import spice


def test_without_klu_takes_klu_out_of_every_option_form():
    text = ".options method=trap klu\n.option klu\n.control\noption klu\nsave v(a)\n.endc\n"
    assert spice.without_klu(text) == ".options method=trap\n.control\nsave v(a)\n.endc\n"
    assert spice.without_klu("* klu speeds the transient\n.option rshunt=1e9\n") == \
        "* klu speeds the transient\n.option rshunt=1e9\n"


def _fake_runs(monkeypatch, tmp_path, outputs):
    texts = []

    def fake(corner, path, log, text):
        texts.append(text)
        log.write_text(outputs[len(texts) - 1])
        return 0, outputs[len(texts) - 1]

    monkeypatch.setattr(spice, "_ngspice", fake)
    corner = Corner({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                     "SIGNOFF_CORNER": "tt"})
    return corner, texts


def test_run_retries_an_operating_point_without_klu_once(monkeypatch, tmp_path):
    failed = "Error: Transient op failed, timestep too small\n"
    corner, texts = _fake_runs(monkeypatch, tmp_path, [failed, "Initial Transient Solution\n"])
    assert spice.run(corner, "deck", ".option klu\ntran 1p 1n\n") == "Initial Transient Solution\n"
    assert texts == [".option klu\ntran 1p 1n\n", "tran 1p 1n\n"]
    assert (tmp_path / "deck_klu.log").read_text() == failed


def test_run_fails_when_the_sparse_solver_misses_too_or_the_error_is_another(monkeypatch, tmp_path):
    failed = "Error: The operating point could not be simulated successfully.\n"
    corner, texts = _fake_runs(monkeypatch, tmp_path, [failed, failed])
    with pytest.raises(SimulationError):
        spice.run(corner, "deck", ".option klu\n")
    assert len(texts) == 2
    corner, texts = _fake_runs(monkeypatch, tmp_path, ["Error: no such vector v(x)\n"])
    with pytest.raises(SimulationError):
        spice.run(corner, "other", ".option klu\n")
    assert len(texts) == 1
    corner, texts = _fake_runs(monkeypatch, tmp_path, [failed])
    with pytest.raises(SimulationError):
        spice.run(corner, "plain", "tran 1p 1n\n")
    assert len(texts) == 1
