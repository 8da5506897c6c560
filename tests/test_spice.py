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


RAW = """Title: op
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(a)\tvoltage
\t1\tv(xs.b)\tvoltage
\t2\tq.xs.q1#emitter\tvoltage
\t3\tvdd#branch\tcurrent
Values:
 0\t0.5
\t1.25
\t0.7
\t-0.001
"""


def test_nodesets_keep_circuit_nodes_only_and_refuse_a_garbled_rawfile():
    assert spice.nodesets(RAW) == [".nodeset v(a)=0.5", ".nodeset v(xs.b)=1.25"]
    with pytest.raises(SimulationError):
        spice.nodesets(RAW.replace("Values:", "Numbers:"))
    with pytest.raises(SimulationError):
        spice.nodesets(RAW.replace("\t-0.001\n", ""))


def test_operating_point_deck_drops_klu_and_the_analyses():
    text = "* t\n.option klu\nr1 a 0 1k\n.control\noption klu\ntran 1p 1n\n.endc\n.end\n"
    deck = spice.operating_point_deck(text, "d_op.raw")
    assert "klu" not in deck and "tran" not in deck
    assert deck.endswith(".control\nset filetype=ascii\nop\nwrite d_op.raw\n.endc\n.end\n")
    given = spice.with_nodesets(text, [".nodeset v(a)=1"])
    assert given.index(".nodeset v(a)=1\n.control") < given.index("tran")


def _fake_runs(monkeypatch, tmp_path, outputs, raw=RAW):
    texts = []

    def fake(corner, path, log, text):
        texts.append(text)
        output = outputs[len(texts) - 1]
        log.write_text(output)
        if "write " in text and raw and "Error" not in output:
            (corner.folder / text.split("write ")[1].split()[0]).write_text(raw)
        return 0, output

    monkeypatch.setattr(spice, "_ngspice", fake)
    corner = Corner({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                     "SIGNOFF_CORNER": "tt"})
    return corner, texts


FAILED = "Error: Transient op failed, timestep too small\n"
DECK = ".option klu\nr1 a 0 1k\n.control\ntran 1p 1n\n.endc\n.end\n"


def test_run_gives_klu_the_sparse_operating_point_as_nodesets(monkeypatch, tmp_path):
    corner, texts = _fake_runs(monkeypatch, tmp_path, [FAILED, "op done\n", "Initial Transient Solution\n"])
    assert spice.run(corner, "deck", DECK) == "Initial Transient Solution\n"
    assert len(texts) == 3 and "write deck_op.raw" in texts[1]
    assert ".option klu" in texts[2] and ".nodeset v(xs.b)=1.25" in texts[2]
    assert (tmp_path / "deck_klu.log").read_text() == FAILED


def test_run_falls_back_to_the_sparse_solver_when_the_nodesets_fail(monkeypatch, tmp_path):
    corner, texts = _fake_runs(monkeypatch, tmp_path, [FAILED, "op done\n", FAILED, "Initial Transient Solution\n"])
    assert spice.run(corner, "deck", DECK) == "Initial Transient Solution\n"
    assert len(texts) == 4 and "klu" not in texts[3] and ".nodeset v(xs.b)=1.25" in texts[3]
    outputs = [FAILED, "op done\n", FAILED, FAILED, "Initial Transient Solution\n"]
    corner, texts = _fake_runs(monkeypatch, tmp_path, outputs)
    assert spice.run(corner, "bare", DECK) == "Initial Transient Solution\n"
    assert len(texts) == 5 and "klu" not in texts[4] and ".nodeset" not in texts[4]
    corner, texts = _fake_runs(monkeypatch, tmp_path, [FAILED, "Error: no convergence\n", "done\n"])
    assert spice.run(corner, "other", DECK) == "done\n"
    assert len(texts) == 3 and "klu" not in texts[2]


def test_run_fails_when_every_solver_misses_or_the_error_is_another(monkeypatch, tmp_path):
    corner, texts = _fake_runs(monkeypatch, tmp_path, [FAILED, "op done\n", FAILED, FAILED, FAILED])
    with pytest.raises(SimulationError):
        spice.run(corner, "deck", DECK)
    assert len(texts) == 5
    corner, texts = _fake_runs(monkeypatch, tmp_path, ["Error: no such vector v(x)\n"])
    with pytest.raises(SimulationError):
        spice.run(corner, "other", DECK)
    assert len(texts) == 1
    corner, texts = _fake_runs(monkeypatch, tmp_path, [FAILED])
    with pytest.raises(SimulationError):
        spice.run(corner, "plain", "tran 1p 1n\n.end\n")
    assert len(texts) == 1


# ------------------------------------------------------------------------------
# Operating point by a temperature sweep
# ------------------------------------------------------------------------------

SWEEP = """Title: sweep
Plotname: DC transfer characteristic
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttemp-sweep\ttemp-sweep
\t1\tv(a)\tvoltage
\t2\tv(xs.b)\tvoltage
Values:
 0\t27
\t0.5
\t1.25
 1\t-39.99999996
\t0.55
\t1.31
"""


def test_last_point_gives_the_sweeps_end_as_one_point():
    assert spice.nodesets(spice.last_point(SWEEP, -40)) == [".nodeset v(a)=0.55", ".nodeset v(xs.b)=1.31"]


def test_last_point_refuses_another_temperature_or_a_garbled_sweep():
    with pytest.raises(SimulationError):
        spice.last_point(SWEEP, 125)
    with pytest.raises(SimulationError):
        spice.last_point(SWEEP.replace("\t1.31\n", ""), -40)
    with pytest.raises(SimulationError):
        spice.last_point(SWEEP.replace("temp-sweep\ttemp-sweep", "v(c)\tvoltage"), -40)
    with pytest.raises(SimulationError):
        spice.last_point(SWEEP.replace("Values:", "Numbers:"), -40)


def test_deck_temperature_is_its_own_last_line_or_the_corners():
    corner = Corner({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "/tmp",
                     "SIGNOFF_CORNER": "ss_125", "SIGNOFF_TEMP": "125"})
    assert spice.deck_temperature(corner, "r1 a 0 1k\n.end\n") == 125
    assert spice.deck_temperature(corner, ".temp 27\nr1 a 0 1k\n.temp -40\n.end\n") == -40


def test_sweep_deck_steps_from_27_c_to_the_deck_temperature():
    deck = spice.operating_point_deck(".temp -40\n.option klu\nr1 a 0 1k\n.control\ntran 1p 1n\n.endc\n.end\n",
                                      "d_sweep.raw", -40)
    analysis = deck.split("set filetype=ascii\n")[1].split("\n")[0].split()
    assert analysis[:4] == ["dc", "temp", "27", "-40"]
    step = float(analysis[4])
    assert -15 < step < 0 and abs(67 / -step - 5) < 1e-6
    assert "klu" not in deck and "tran" not in deck and "write d_sweep.raw" in deck


def test_run_takes_a_temperature_sweeps_point_when_the_sparse_op_misses(monkeypatch, tmp_path):
    outputs = [FAILED, "Error: no convergence\n", "sweep done\n", "Initial Transient Solution\n"]
    corner, texts = _fake_runs(monkeypatch, tmp_path, outputs, raw=SWEEP)
    assert spice.run(corner, "cold", ".temp -40\n" + DECK) == "Initial Transient Solution\n"
    assert "dc temp 27 -40" in texts[2] and ".option klu" in texts[3] and ".nodeset v(a)=0.55" in texts[3]

    # at 27 C there is nothing to sweep from, so the deck goes to the sparse solver
    corner, texts = _fake_runs(monkeypatch, tmp_path, [FAILED, "Error: no convergence\n", "done\n"], raw=SWEEP)
    assert spice.run(corner, "warm", DECK) == "done\n"
    assert len(texts) == 3 and "klu" not in texts[2] and "dc temp" not in "".join(texts)


def test_run_falls_back_to_sparse_with_the_sweeps_point_and_fails_when_it_misses(monkeypatch, tmp_path):
    outputs = [FAILED, "Error: no convergence\n", "sweep done\n", FAILED, FAILED]
    corner, texts = _fake_runs(monkeypatch, tmp_path, outputs, raw=SWEEP)
    with pytest.raises(SimulationError):
        spice.run(corner, "cold", ".temp -40\n" + DECK)
    assert len(texts) == 5 and "klu" not in texts[4] and ".nodeset v(a)=0.55" in texts[4]


def test_each_ngspice_run_adds_its_deck_and_times_to_the_folders_table(tmp_path):
    corner = spice.Corner({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path),
                           "SIGNOFF_CORNER": "tt"})
    deck = "* rc\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 1p 200n\n.endc\n.end\n"
    status, _ = spice._ngspice(corner, tmp_path / "rc.sp", tmp_path / "rc.log", deck)
    status_bad, _ = spice._ngspice(corner, tmp_path / "bad.sp", tmp_path / "bad.log", "* bad\nq1 x\n.end\n")
    rows = [line.split("\t") for line in (tmp_path / spice.RUNS).read_text().splitlines()]
    assert status == 0 and [row[0] for row in rows] == ["rc", "bad"]
    cpu, wall = float(rows[0][1]), float(rows[0][2])
    assert 0 < cpu <= wall + 0.2 and wall < 60


# ------------------------------------------------------------------------------
# Printed lines
# ------------------------------------------------------------------------------

class CountingOut:
    def __init__(self):
        self.writes = []

    def write(self, text):
        self.writes.append(text)

    def flush(self):
        pass


def test_say_writes_a_whole_line_in_one_write(monkeypatch):
    out = CountingOut()
    monkeypatch.setattr(spice.sys, "stdout", out)
    spice.say("relock_ns = 821.9000")
    spice.say("# a note")
    assert out.writes == ["relock_ns = 821.9000\n", "# a note\n"]
