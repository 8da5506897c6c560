# ------------------------------------------------------------------------------
# harness.py    Icarus build and cocotb runs of the logic cases
# ------------------------------------------------------------------------------

import hashlib
import json
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))


class SimulationError(RuntimeError):
    pass


@dataclass
class Trace:
    """A case's record, one entry per reference cycle."""
    t: np.ndarray
    phase_error: np.ndarray
    freq_error_ppm: np.ndarray
    vi: np.ndarray
    band: np.ndarray
    state: np.ndarray
    locked: np.ndarray
    lost: np.ndarray
    cal_fail: np.ndarray
    trim: np.ndarray
    slip: np.ndarray
    t_enable: float | None = None
    t_wake: float | None = None
    t_locked: float | None = None
    checks: list = field(default_factory=list)
    marks: dict = field(default_factory=dict)

    @property
    def failed(self):
        return [name for name, passed, _ in self.checks if not passed]


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def build(folder, top="pll_ctrl"):
    """Compiles rtl/*.sv for Icarus into folder, once for each content of the sources."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not SOURCES:
        raise SimulationError(f"no SystemVerilog sources under {ROOT / 'rtl'}")
    digest = hashlib.sha256()
    for source in SOURCES:
        digest.update(source.name.encode() + b"\0" + source.read_bytes())
    image = folder / f"{top}_{digest.hexdigest()[:12]}.vvp"
    if image.exists():
        return image

    # the RTL carries no timescale, so the command file gives every module 1 ps
    commands = folder / "iverilog.f"
    commands.write_text("+timescale+1ps/1ps\n")

    # built under a private name and moved, so runs sharing the folder never see half an image
    partial = folder / f"{top}.{os.getpid()}.partial"
    command = ["iverilog", "-g2012", "-o", str(partial), "-s", top, "-f", str(commands)]
    command += [str(source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        partial.unlink(missing_ok=True)
        raise SimulationError(f"iverilog failed for {top}:\n{result.stdout}{result.stderr}")
    os.replace(partial, image)
    return image


# ------------------------------------------------------------------------------
# One simulation
# ------------------------------------------------------------------------------

def simulate(image, top, module, folder, name, environment):
    """Runs the cocotb test module against a built image; raises unless every test passed."""
    import cocotb_tools.config
    import find_libpython

    folder = Path(folder)
    results = folder / f"{name}.results.xml"
    results.unlink(missing_ok=True)
    library = find_libpython.find_libpython()
    if library is None:
        raise SimulationError("libpython was not found for cocotb")
    env = dict(os.environ)
    env.update(environment)
    env.update({
        "COCOTB_TOPLEVEL": top,
        "TOPLEVEL_LANG": "verilog",
        "COCOTB_TEST_MODULES": module,
        "COCOTB_RESULTS_FILE": str(results),
        "PYGPI_PYTHON_BIN": sys.executable,
        "GPI_USERS": f"{library};{cocotb_tools.config.pygpi_entry_point()}",
        "PYTHONPATH": os.pathsep.join([str(ROOT)] + sys.path),
        "PATH": env.get("PATH", "") + os.pathsep + str(cocotb_tools.config.libs_dir),
        "COCOTB_RANDOM_SEED": "1",
    })
    command = ["vvp", "-M", str(cocotb_tools.config.libs_dir), "-m",
               str(cocotb_tools.config.lib_entry("vpi", "icarus")), str(image), "-none"]
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SimulationError(f"vvp exited with {result.returncode} in case {name} (see {log})")
    if not results.exists():
        raise SimulationError(f"case {name} left no results file (see {log})")
    tests = ElementTree.parse(results).getroot().findall(".//testcase")
    if not tests:
        raise SimulationError(f"case {name} ran no test (see {log})")
    for test in tests:
        if test.find("failure") is not None or test.find("error") is not None:
            raise SimulationError(f"case {name} failed in the simulator (see {log})")
    return log


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def run_case(name, params_json, folder, seed=1, **options):
    """Runs one case of logic/cases.py around the model; writes folder/NAME.npz and returns its Trace.

    A bench may name a case differently from its function with options
    case="function" and label="name"."""
    folder = Path(folder)
    function = options.pop("case", name)
    label = options.pop("label", name)
    params_json = Path(params_json).resolve()
    if not params_json.exists():
        raise SimulationError(f"no parameter file {params_json}")
    from logic import cases
    top = cases.TOPLEVEL.get(function, "pll_ctrl")
    image = build(folder, top)
    output = folder / f"{label}.npz"
    output.unlink(missing_ok=True)
    spec = {"case": function, "params": str(params_json), "seed": seed, "options": options,
            "output": str(output)}
    simulate(image, top, "logic.simulation", folder, label, {"LOGIC_CASE": json.dumps(spec)})
    if not output.exists():
        raise SimulationError(f"case {label} wrote no {output.name}")
    return load(output)


def load(path):
    data = np.load(path, allow_pickle=False)
    checks = json.loads(str(data["checks"]))
    times = json.loads(str(data["times"]))
    arrays = {name: data[name] for name in ("t", "phase_error", "freq_error_ppm", "vi", "band", "state",
                                            "locked", "lost", "cal_fail", "trim", "slip")}
    named = {key: times.pop(key, None) for key in ("t_enable", "t_wake", "t_locked")}
    return Trace(**arrays, **named, checks=[tuple(item) for item in checks], marks=times)
