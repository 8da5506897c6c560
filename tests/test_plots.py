# ------------------------------------------------------------------------------
# test_plots.py    readers and hooks of the datasheet figures
# ------------------------------------------------------------------------------

import importlib.util

import numpy as np
import pytest

from benches.spice import ROOT
from model.noise import SOURCES, write_densities

spec_loader = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec_loader)
spec_loader.loader.exec_module(plots)

SUMMARY = ROOT / "tests" / "cases" / "noise_summary_tt.txt"


@pytest.fixture
def figures(tmp_path, monkeypatch):
    folder = tmp_path / "figures"
    monkeypatch.setattr(plots, "FIGURES", folder)
    monkeypatch.setattr(plots, "ROOT", tmp_path)
    return folder


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def test_summary_known_answer():
    found = plots.read_summary(SUMMARY)
    assert found["vco"] == 37.59 and found["ladder"] == 43.21 and found["total"] == 86.68
    rss = np.sqrt(sum(found[source] ** 2 for source in SOURCES))
    assert rss == pytest.approx(found["total"], rel=1e-3)


def test_summary_missing_source_fails(tmp_path):
    path = tmp_path / "noise_summary.txt"
    path.write_text("\n".join(line for line in SUMMARY.read_text().splitlines()
                              if not line.startswith("jitter pfd")) + "\n")
    with pytest.raises(plots.PlotError):
        plots.read_summary(path)
    with pytest.raises(plots.PlotError):
        plots.read_summary(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["1.0 2.0 3.0\n4.0 5.0 6.0\n", "1.0 nan\n2.0 3.0\n", "1.0 2.0\n"])
def test_traces_garbled_fail(tmp_path, text):
    path = tmp_path / "model_phase_error.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_traces(path)


def test_traces_columns_in_order(tmp_path):
    path = tmp_path / "model_phase_error.txt"
    path.write_text("# raw phase error by cycle, ps: transistor loop, model\n20.0 19.0\n12.5 11.0\n")
    transistor, model = plots.read_traces(path)
    assert list(transistor) == [20.0, 12.5] and list(model) == [19.0, 11.0]


# ------------------------------------------------------------------------------
# Figures and skips
# ------------------------------------------------------------------------------

def test_missing_data_is_skipped(tmp_path, figures, capsys):
    run = tmp_path / "spec"
    run.mkdir()
    assert plots.lock_transient([run], "test run") is None
    assert plots.noise_by_source([run], "test run") is None
    printed = capsys.readouterr().out
    assert printed.count(": skipped, ") == 2
    assert not figures.exists()


def test_figures_from_a_made_run(tmp_path, figures):
    run = tmp_path / "spec"
    (run / "loop" / "tt").mkdir(parents=True)
    (run / "loop" / "tt" / "model_phase_error.txt").write_text(
        "".join(f"{20 * 0.8 ** k:.4f} {19 * 0.8 ** k:.4f}\n" for k in range(40)))
    (run / "model" / "tt").mkdir(parents=True)
    (run / "model" / "tt" / "noise_summary.txt").write_text(SUMMARY.read_text())
    f = np.logspace(4, 8, 41)
    write_densities(run / "model" / "tt" / "noise_density.txt", f, {"vco": 1e-13 * (1e6 / f) ** 2})
    for make in (plots.lock_transient, plots.noise_by_source):
        path = make([run], "test run")
        assert path.is_file() and 0 < path.stat().st_size < 150_000


# ------------------------------------------------------------------------------
# Model traces
# ------------------------------------------------------------------------------

def write_trace(path, states, times='{"t_wake": 1e-6, "t_locked": 2e-6}'):
    t = np.arange(len(states)) * 12.5e-9
    controls = {name: np.zeros(len(states), dtype=int) for name in plots.CONTROLS}
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez(path, t=t, state=np.array(states), times=np.array(times), **controls)


def test_state_entries(tmp_path):
    path = tmp_path / "cold.npz"
    write_trace(path, [0, 1, 1, 2, 3, 3, 3, 4, 6])
    trace, times = plots.read_trace(path)
    entries = plots.state_entries(trace)
    assert [state for _, state in entries] == ["OFF", "BIAS", "START", "SEARCH", "ACQUIRE", "LOCKED"]
    assert entries[3][0] == pytest.approx(4 * 12.5e-9) and times["t_locked"] == 2e-6


def test_trace_garbled_fail(tmp_path):
    path = tmp_path / "cold.npz"
    write_trace(path, [0, 1, 12])
    with pytest.raises(plots.PlotError):
        plots.read_trace(path)
    np.savez(path, t=np.arange(3.0), state=np.zeros(3, dtype=int), times=np.array("{}"))
    with pytest.raises(plots.PlotError):
        plots.read_trace(path)
    with pytest.raises(plots.PlotError):
        plots.read_trace(tmp_path / "absent.npz")


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_relock_in_both_orders(tmp_path, order):
    lines = ["relock_0_vi_low_dn3_ns = 790.6250", "relock_1_vi_high_up3_ns = 737.5000", "relock_ns = 790.6250"]
    (tmp_path / "command.log").write_text("\n".join(lines[:2][::order] + lines[2:]) + "\n")
    assert plots.slowest_relock(tmp_path) == ("relock_0_vi_low_dn3", 790.625)


def test_slowest_relock_missing_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.slowest_relock(tmp_path)
    (tmp_path / "command.log").write_text("relock_ns = 790.6250\n")
    with pytest.raises(plots.PlotError):
        plots.slowest_relock(tmp_path)


def test_timing_from_a_made_run(tmp_path, figures):
    folder = tmp_path / "spec" / "model" / "tt"
    write_trace(folder / "cold_0" / "cold.npz", [0, 1, 2, 3, 4, 5, 8, 6])
    write_trace(folder / "relock_1_vi_low_up3" / "relock.npz", [6, 7, 7, 8, 8, 8, 6, 6])
    (folder / "command.log").write_text("relock_1_vi_low_up3_ns = 62.5\n")
    path = plots.timing([tmp_path / "spec"], "test run")
    assert path.is_file() and path.stat().st_size < 150_000
