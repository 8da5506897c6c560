# ------------------------------------------------------------------------------
# bench.py    logic bench: cases around the model, reset test
# ------------------------------------------------------------------------------

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from logic.harness import ROOT, SimulationError, build, run_case, simulate
from logic.measure import settle_time
from model.zloop import Params

WORKERS = 3

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def case_list():
    cases = []
    for index, (chan, tank_shift) in enumerate((chan, shift) for chan in (0, 1)
                                               for shift in (-0.08, -0.055, -0.03, -0.01, 0.02, 0.045, 0.065, 0.08)):
        phase = float(np.random.default_rng(index + 1).random())
        cases.append((f"cold_{chan}_{tank_shift:+.2f}", dict(case="cold", chan=chan, tank_shift=tank_shift,
                                                            window_phase=round(phase, 4), seed=index + 1)))
    cases += [
        ("standby",        dict(case="relock", chan=0, standby_us=100.0, window_phase=0.37)),
        ("railed_band",    dict(case="railed_band")),
        ("out_of_range",   dict(case="out_of_range")),
        ("dead_pump",      dict(case="dead_pump")),
        ("flag_low_dead_pump", dict(case="flag_low_dead_pump")),
        ("flag_high_cold", dict(case="flag_high_cold")),
        ("flag_high_wake", dict(case="flag_high_wake")),
        ("trim_end_high",  dict(case="trim_end", latency=-0.35e-9)),
        ("trim_end_low",   dict(case="trim_end", latency=-2.45e-9)),
        ("slip",           dict(case="slip")),
        ("kick",           dict(case="kick")),
        ("registers",      dict(case="registers")),
        ("channel_change", dict(case="channel_change")),
        ("trim_drift",     dict(case="trim_drift")),
        ("slip_wake_late", dict(case="slip_wake", chan=1, periods=1)),
        ("slip_wake_early", dict(case="slip_wake", chan=0, periods=-1, window_phase=0.65)),
        ("trim_carry",     dict(case="trim_carry")),
    ]
    return cases


def run_one(label, options, params_json, folder):
    options = dict(options)
    seed = options.pop("seed", 1)
    try:
        return label, run_case(label, params_json, folder, seed=seed, label=label, **options), None
    except SimulationError as error:
        return label, None, str(error)


def run_reset(folder):
    image = build(folder, "pll_ctrl")
    output = folder / "reset.json"
    output.unlink(missing_ok=True)
    simulate(image, "pll_ctrl", "logic.reset_test", folder, "reset", {"LOGIC_RESET_OUTPUT": str(output)})
    return json.loads(output.read_text())


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params_json = folder / "params.json"
    Params().to_json(params_json)

    try:
        build(folder, "pll_ctrl")
        build(folder, "trim_search")
        reset = run_reset(folder)
    except SimulationError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    cases = case_list()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda item: run_one(*item, params_json, folder), cases))

    misses, crashed, checks = [], [], 0
    traces = {}
    for label, trace, error in results:
        if trace is None:
            crashed.append(label)
            misses.append(f"{label}: simulation failed: {error}")
            continue
        traces[label] = trace
        if not trace.checks:
            misses.append(f"{label}: no check ran")
        for name, passed, detail in trace.checks:
            checks += 1
            if not passed:
                misses.append(f"{label}/{name}: {detail}")

    blind = reset["unknown_before_reset"] == 0 or reset["signals"] == 0
    if blind:
        misses.append("reset test: no unknown seen before reset, so the test cannot see one")

    # a miss line never carries ' = ', so it cannot be read as a figure
    for line in misses:
        print("miss: " + line.replace("=", ":"))
    print(f"failures = {len(misses)}")
    print(f"cases = {len(results) - len(crashed)}")
    print(f"checks = {checks}")
    print(f"reset_unknowns = {reset['unknowns']}")
    print(f"reset_signals = {reset['signals']}")
    print(f"reset_bits = {reset['bits']}")
    for stage, found in reset["found"].items():
        for name, count in found.items():
            print(f"reset unknown after {stage}: {name} ({count} bits)")

    cold = [trace for label, trace in traces.items() if label.startswith("cold_")]
    if cold and all(trace.t_locked is not None for trace in cold):
        print(f"cold_lock_flag_worst_us = {max((trace.t_locked - trace.t_enable) * 1e6 for trace in cold):.2f}")
    errors = [trace.marks.get("search_error_hz") for trace in cold]
    if errors and None not in errors:
        print(f"search_error_worst_mhz = {max(errors) / 1e6:.1f}")
    standby = traces.get("standby")
    if standby is not None and standby.t_wake is not None and standby.t_locked is not None:
        print(f"relock_flag_ns = {(standby.t_locked - standby.t_wake) * 1e9:.1f}")
        settle = settle_time(standby.t, standby.phase_error, standby.freq_error_ppm, standby.t_wake, hold=1e-6)
        if settle is None:
            print("relock: the standby case did not settle to 1 ppm and 10 ps after the wake")
        else:
            print(f"relock_settle_ns = {settle * 1e9:.1f}")
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
