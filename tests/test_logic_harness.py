# ------------------------------------------------------------------------------
# test_logic_harness.py    Icarus build and cocotb runs of the logic cases
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from logic.harness import SimulationError, run_case
from model.zloop import Params

CASES = Path(__file__).parent / "cases"


@pytest.fixture()
def params(tmp_path):
    path = tmp_path / "params.json"
    Params().to_json(path)
    return path


def test_trim_search_case_runs_and_passes(params, tmp_path):
    trace = run_case("trim_carry", params, tmp_path)
    assert len(trace.checks) == 31
    assert trace.failed == []
    assert (tmp_path / "trim_carry.npz").exists()
    assert trace.t.size == 0 and trace.t_enable is None


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_case("trim_carry", tmp_path / "absent.json", tmp_path)


def test_garbled_parameter_file_fails_in_the_simulator(tmp_path):
    with pytest.raises(SimulationError):
        run_case("cold", CASES / "logic_params_garbled.json", tmp_path)


def test_unknown_case_fails_in_the_simulator(params, tmp_path):
    with pytest.raises(SimulationError):
        run_case("no_such_case", params, tmp_path)
