# ------------------------------------------------------------------------------
# bench.py    model, loop and gain benches at one corner
# ------------------------------------------------------------------------------

import importlib
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import numpy as np

from benches import loop, pump, spice
from benches.measure import MeasureError
from benches.restart import slowest
from logic.loop import STATES
from model import blocks, gain
from model.gain import GainError
from model.zloop import Controls, ModelError, Synth

RATIOS        = (30, 31)
CHANNELS      = {0: 9.60e9, 1: 9.92e9}
FREQ_PPM      = 1.0
PHASE_PS      = 10.0
STANDBY_US    = 100
MISMATCH      = 0.03
AGREE_CYCLES  = 40
MEASURE_WORKERS = 4             # decks at a time in the block measurement
GAIN_WORKERS  = 2
MODEL_NICENESS = -5
LOOP_NICENESS = -10
GAIN_NICENESS = 0
RESTART_PHASE_PS = 8.0          # restart budgets from the lock point
RESTART_PPM   = 10.0

class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settled_at(t, phase_error, freq_error_ppm, since, phase=PHASE_PS * 1e-12, ppm=FREQ_PPM):
    """Time from since until phase and frequency errors stay inside their limits to the end.

    A cycle without a comparison counts as outside. Fails when the trace never settles."""
    t = np.asarray(t, dtype=float)
    phase_error = np.array([np.nan if value is None else value for value in phase_error], dtype=float)
    freq_error = np.array([np.nan if value is None else value for value in freq_error_ppm], dtype=float)
    if not (t.shape == phase_error.shape == freq_error.shape) or t.size == 0:
        raise MeasureError("time, phase and frequency traces differ in length")
    inside = (np.abs(phase_error) <= phase) & (np.abs(freq_error) <= ppm)
    inside[t < since] = False
    outside = np.flatnonzero(~inside & (t >= since))
    if not inside[-1]:
        raise MeasureError("the trace ends outside the phase and frequency limits")
    first = outside[-1] + 1 if outside.size else int(np.searchsorted(t, since))
    return float(t[first] - since)


def agreement_pct(model, transistor, step=loop.STEP, cycles=AGREE_CYCLES):
    """Largest difference of two phase-error trajectories over cycles 1..cycles, in % of the step."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.size < cycles or transistor.size < cycles:
        raise MeasureError(f"agreement needs {cycles} cycles, got {model.size} and {transistor.size}")
    difference = model[:cycles] - transistor[:cycles]
    if not np.all(np.isfinite(difference)):
        raise MeasureError("a phase error in the comparison is not finite")
    return float(np.max(np.abs(difference)) / step * 100)


def worst_range(values, low, high):
    """The value nearest to leaving low..high (or furthest outside it)."""
    values = [float(value) for value in values]
    if not values or not np.all(np.isfinite(values)):
        raise MeasureError("no finite value to pick the worst from")
    return min(values, key=lambda value: min(value - low, high - value))


# ------------------------------------------------------------------------------
# Model from the transistor loop's start
# ------------------------------------------------------------------------------

def from_start(params, band, vi, residual_ppm, first_raw, cycles=AGREE_CYCLES + 2, ratio=loop.N):
    """Raw phase errors (fb - ref_pfd) of the model released at the transistor loop's start:
    its band and vi, the open-loop residual of its preset, and its first compared error."""
    kvi, _ = params.gains(band)
    table = list(params.band_hz)
    running = ratio * params.f_ref * (1 + residual_ppm * 1e-6)
    table[band] = running - kvi * (vi - params.vi_centre)
    period = 1 / params.f_ref
    latency = first_raw - (ratio / running - period)
    # the loop deck starts with every block on, so its oscillator has no wake to drift from
    model = replace(params, band_hz=table, restart_latency=latency, drift_times=[], drift_offsets=[])
    synth = Synth(model)
    synth.vi = vi
    controls = Controls(band=band, n0=ratio - params.n_base, trim=0, en_bias=True, en_vco=True, en_div=True,
                        en_cp=True, restart_req=True)
    raw = []
    for _ in range(cycles + model.release_edges + 1):
        cycle = synth.step(controls)
        if cycle.phase_error is not None:
            raw.append(cycle.phase_error + model.lock_point(synth.vi))
    return np.array(raw[:cycles])


# ------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------

def loop_gains(params):
    figures = {}
    for ratio in RATIOS:
        figures[f"bandwidth_{ratio}_mhz"] = gain.bandwidth_hz(params, ratio) / 1e6
        figures[f"phase_margin_{ratio}_deg"] = gain.phase_margin_deg(params, ratio)
    figures["bandwidth_mhz"] = worst_range([figures[f"bandwidth_{ratio}_mhz"] for ratio in RATIOS], 3, 8)
    figures["phase_margin_deg"] = min(figures[f"phase_margin_{ratio}_deg"] for ratio in RATIOS)
    figures["fz_mhz"] = gain.integral_zero_hz(params) / 1e6
    return figures


def jitter(corner, params):
    noise = importlib.import_module("model.noise")
    found = noise.estimate(corner, params, gain.closed_loop(params, loop.N))
    if "total" not in found:
        raise BenchError("the jitter estimate gives no total")
    return {f"jitter_{name}_ps" if name != "total" else "jitter_ps": value * 1e12 for name, value in found.items()}


def cold_lock(corner, params_path, params):
    harness = importlib.import_module("logic.harness")
    times, verdicts = {}, {}
    for chan in CHANNELS:
        trace = harness.run_case("cold", params_path, corner.folder / f"cold_{chan}", chan=chan)
        failures(f"cold_{chan}", trace)
        times[chan] = settled_at(trace.t, trace.phase_error, trace.freq_error_ppm, trace.t_enable)
        verdicts |= calibrated(f"cold_{chan}", trace, times[chan])
    _, slowest_time = slowest(times)
    return verdicts | {"cold_lock_9600_us": times[0] * 1e6, "cold_lock_9920_us": times[1] * 1e6,
                       "cold_lock_us": slowest_time * 1e6,
                       "cold_slip_9920": int(trace.slip[-1]), "cold_trim_9920": int(trace.trim[-1]),
                       "cold_wake_error_9920_ps": last_wake_error(trace) * 1e12}


def last_wake_error(trace):
    """The model's first compared error, from the lock point, after the last entry into WAKE."""
    state = np.asarray(trace.state, dtype=int)
    entries = np.flatnonzero((state[1:] == STATES.index("WAKE")) & (state[:-1] != STATES.index("WAKE"))) + 1
    if entries.size == 0:
        raise MeasureError("the trace never enters WAKE")
    phase = np.asarray(trace.phase_error, dtype=float)[entries[-1]:]
    compared = np.flatnonzero(np.isfinite(phase))
    if compared.size == 0:
        raise MeasureError("no comparison after the last entry into WAKE")
    return float(phase[compared[0]])


def restart_on_transistors(corner, params, measured, cold):
    """The first compared error after the cold start's last wake at 9.92 GHz, with the restart
    path on transistors: the latency deck at the cold start's slip and trim, read as with the VCO
    at exactly N x f_ref, less the model's figure for the same deck, plus the model's own error
    at that wake, which holds what the deck leaves out (the held frequency and the wake drift)."""
    slip, trim = cold["cold_slip_9920"], cold["cold_trim_9920"]
    error, slips = blocks.slipped_latency(corner, measured["band_9920"], pump.VI_MID, slip, trim)
    lock = params.lock_point(pump.VI_MID)
    model = params.restart_error(slip, trim, loop.N)
    wake = cold["cold_wake_error_9920_ps"] * 1e-12
    spice.say(f"# restart with slip {slip} and trim {trim}: {slips} cycles slipped; at exactly N x f_ref the first "
              f"compared error is {(error - lock) * 1e12:+.2f} ps from the lock point on transistors and "
              f"{(model - lock) * 1e12:+.2f} ps in the model, which at the cold start's last wake reads {wake * 1e12:+.2f} ps")
    if slips != slip:
        raise BenchError(f"the chain slipped {slips} cycles for a slip code of {slip}")
    return {"restart_slips": slips, "restart_deck_error_ps": (error - lock) * 1e12,
            "restart_deck_model_ps": (model - lock) * 1e12, "restart_wake_model_ps": wake * 1e12,
            "restart_slip_error_ps": (error - model + wake) * 1e12}


def failures(label, trace):
    for name in trace.failed:
        print(f"# {label}: logic check {name} failed", file=sys.stderr)


def calibrated(label, trace, settle):
    """The logic's own verdict beside the settling time: cal_fail and locked at the end of the run.
    The settling time stands on the loop's phase and frequency alone, so the verdict is printed
    with it and never folded into it."""
    failed = int(np.any(trace.cal_fail))
    spice.say(f"# {label}: settles in {settle * 1e6:.3f} us; logic ends with cal_fail {failed}, "
              f"locked {int(trace.locked[-1])}, trim {int(trace.trim[-1])}, slip {int(trace.slip[-1])}")
    return {f"{label}_cal_fail": failed, f"{label}_locked": int(trace.locked[-1])}


def relock_cases(params):
    """Params edits of the relock cases: 3 % mismatch of either sign, and a tank shift that
    leaves the channel half a band from either neighbour, so vi sits at either end of what the
    search can leave. The hold leakage is the one at 125 C already."""
    steps = -np.diff(params.band_hz)
    half = float(np.mean(steps)) / 2 * 0.75
    cases = []
    for chan, target in CHANNELS.items():
        band = int(np.argmin(np.abs(np.array(params.band_hz) - target)))
        for side in (-1, 1):
            shift = (target + side * half) / params.band_hz[band] - 1
            for sign in (-1, 1):
                up = [value * (1 + sign * MISMATCH) for value in params.ii_up]
                # a band below the channel needs vi high
                cases.append((f"relock_{chan}_vi_{'high' if side < 0 else 'low'}_{'dn' if sign < 0 else 'up'}3",
                              chan, shift, replace(params, ii_up=up)))
    return cases


def drift_course(params):
    """A line giving the measured wake drift: ppm from the settled frequency by ns after the
    releasing edge."""
    if len(params.drift_times) < 2:
        raise BenchError("the model holds no measured wake drift")
    points = ", ".join(f"{elapsed * 1e9:.1f} {offset * 1e6:+.1f}"
                       for elapsed, offset in zip(params.drift_times, params.drift_offsets))
    return f"wake drift, ns after the releasing edge and ppm from the settled frequency: {points}"


def wake_start(trace, params, standby_us=STANDBY_US):
    """A wake's start: the first compared phase error (s), the held frequency error (ppm, vi's
    change over standby through the band's Kvi), vi at the wake and the trim code. The wake
    drift settles back to the frequency that the loop left, so it holds no offset."""
    t = np.asarray(trace.t, dtype=float)
    if trace.t_wake is None or not t[0] + standby_us * 1e-6 <= trace.t_wake <= t[-1]:
        raise MeasureError("the trace holds no wake after a whole standby")
    after = t >= trace.t_wake
    woken = int(np.flatnonzero(after)[0])
    asleep = int(np.searchsorted(t, trace.t_wake - standby_us * 1e-6)) - 1
    phase = np.asarray(trace.phase_error, dtype=float)[after]
    compared = np.flatnonzero(np.isfinite(phase))
    if compared.size == 0:
        raise MeasureError("no comparison after the wake")
    band = int(trace.band[woken])
    kvi, _ = params.gains(band)
    held = (kvi * (trace.vi[woken] - trace.vi[asleep]) / params.band_hz[band]) * 1e6
    return float(phase[compared[0]]), float(held), float(trace.vi[woken]), int(trace.trim[woken])


def slowest_reason(times, starts, phase_budget=RESTART_PHASE_PS * 1e-12, ppm_budget=RESTART_PPM):
    """A line naming the slowest case, what in its start is beyond the restart budgets, and the
    spread of the cases."""
    if not times or set(times) != set(starts):
        raise MeasureError("every relock case needs a time and a start")
    worst, _ = slowest(times)
    phase, ppm, vi, trim = starts[worst]
    if abs(phase) > phase_budget:
        cause = f"its first phase error of {phase * 1e12:+.1f} ps is beyond the {phase_budget * 1e12:g} ps restart budget"
    elif abs(ppm) > ppm_budget:
        cause = f"its held frequency error of {ppm:+.1f} ppm is beyond the {ppm_budget:g} ppm restart budget"
    else:
        cause = "its start lies inside the restart budgets, so the loop's own settling at this vi sets it"
    end = " (an end of its range)" if trim in (0, 31) else ""
    phases = [item[0] * 1e12 for item in starts.values()]
    held = [item[1] for item in starts.values()]
    spans = [value * 1e9 for value in times.values()]
    return (f"slowest relock case: {worst}, {times[worst] * 1e9:.1f} ns: {cause}, with vi {vi:.4f} V and the "
            f"trim at code {trim}{end}. The {len(times)} cases wake {min(phases):+.1f} to {max(phases):+.1f} ps "
            f"and {min(held):+.1f} to {max(held):+.1f} ppm from lock and relock in {min(spans):.1f} to "
            f"{max(spans):.1f} ns")


def relock(corner, params, cold, hot):
    """Trim taken with the restart latency at -40 C, wake with it at 125 C."""
    harness = importlib.import_module("logic.harness")
    times, verdicts, starts = {}, {}, {}
    for name, chan, shift, edited in relock_cases(params):
        path = corner.folder / f"{name}.json"
        replace(edited, restart_latency=cold).to_json(path)
        trace = harness.run_case("relock", path, corner.folder / name, chan=chan, standby_us=STANDBY_US,
                                 tank_shift=shift, wake_params={"restart_latency": hot})
        failures(name, trace)
        times[name] = settled_at(trace.t, trace.phase_error, trace.freq_error_ppm, trace.t_wake)
        verdicts |= calibrated(name, trace, times[name])
        starts[name] = wake_start(trace, edited)
        phase, ppm, held, _ = starts[name]
        spice.say(f"# {name}: vi {held:.4f} V at the wake, first error {phase * 1e12:+.1f} ps, held frequency "
                  f"{ppm:+.1f} ppm, relock {times[name] * 1e9:.1f} ns")
    _, slowest_time = slowest(times)
    spice.say(f"# {slowest_reason(times, starts)}")
    return verdicts | {f"{name}_ns": value * 1e9 for name, value in times.items()} | {"relock_ns": slowest_time * 1e9}


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def show(figures):
    for name, value in figures.items():
        if isinstance(value, dict):
            for key, problem in value.items():
                spice.say(f"# {name} {key}: {problem}")
        else:
            spice.say(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    sys.stdout.flush()


def model_bench(corner):
    # the arbiter decks run beside the block measurement, off its critical path
    with ThreadPoolExecutor(1) as side:
        arbiter = side.submit(blocks.arbiter_point, corner)
        params, measured = blocks.measure(corner, workers=MEASURE_WORKERS)
        point, half = arbiter.result()
    params = replace(params, arbiter_point=point)
    measured |= {"arbiter_point_ps": point * 1e12, "arbiter_bracket_ps": half * 1e12,
                 "arbiter_from_lock_ps": (point - params.lock_point(pump.VI_MID)) * 1e12}
    spice.say(f"# {drift_course(params)}")
    path = corner.folder / "params.json"
    params.to_json(path)
    show(measured)

    # parts built elsewhere: each one that cannot run is a failure, never a skipped figure;
    # the transistor restart with the cold start's codes runs beside the relock cases
    failed, cold = [], {}

    def attempt(label, job):
        try:
            found = job()
            show(found)
            return found
        except (ImportError, AttributeError, KeyError, MeasureError, ModelError, BenchError,
                spice.SimulationError) as problem:
            print(f"{label} cannot be measured: {type(problem).__name__}: {problem}", file=sys.stderr)
            failed.append(label)
            return {}

    # the noise decks run beside the cold starts, which hold one core in the logic simulator;
    # the restart deck, the bench's longest, starts as soon as the cold start has chosen its
    # codes, beside the noise decks and the relock cases
    with ThreadPoolExecutor(2) as side:
        noise = side.submit(jitter, corner, params)
        cold = attempt("cold_lock", lambda: cold_lock(corner, path, params))
        restart = side.submit(restart_on_transistors, corner, params, measured, cold)
        attempt("relock", lambda: relock(corner, params, *blocks.trimmed_latency(params, measured)))
        attempt("jitter", noise.result)
        attempt("restart_slip", restart.result)
    if failed:
        raise BenchError("not measured: " + ", ".join(failed))


def gain_bench(corner):
    """Open-loop gain at the corner from the band, gain, pump and lock decks alone; the hold,
    latency, trim and flag decks of the model bench have no part in it."""
    # the two lock decks run side by side, since they are the bench's longest chain
    params, measured = blocks.measure(corner, GAIN_WORKERS, pump.VI_MID, restart=False, hold=False, lock_workers=2)
    params.to_json(corner.folder / "params.json")
    show(measured)
    show(loop_gains(params))


def write_traces(path, transistor, model):
    """Both raw phase-error traces side by side, cut to the shorter: the closed run gives 41 or
    42 compared cycles, depending on where its last fb edge falls, and the model 42."""
    shared = min(len(transistor), len(model))
    np.savetxt(path, np.column_stack([transistor[:shared], model[:shared]]) * 1e12, fmt="%.4f",
               header="raw phase error by cycle, ps: transistor loop, model")
    return shared


def loop_bench(corner):
    began = time.monotonic()
    band, vi, open_run, lock, runs = loop.preset(corner)

    # the model's measurements share the machine with the closed run, one deck at a time
    with ThreadPoolExecutor(2) as workers:
        closed_job = workers.submit(loop.closed_loop, corner, band, vi, open_run, lock["lock"])
        model_job = workers.submit(blocks.measure, corner, 1, vi, False, lock)
        closed = closed_job.result()
        loop.report(corner, band, vi, open_run, lock["lock"], runs, closed, began)
        params, measured = model_job.result()
    params.to_json(corner.folder / "params.json")
    errors = closed["errors"]

    model = from_start(params, band, vi, loop.ppm(open_run["f"]), errors[0])
    write_traces(corner.folder / "model_phase_error.txt", errors, model)
    show(measured)
    spice.say(f"agree_pct = {agreement_pct(model, errors):.2f}")
    spice.say(f"bench_minutes = {(time.monotonic() - began) / 60:.2f}")


# The loop bench's closed runs are the longest single decks of a whole sign-off
# run (37, 34 and 52 CPU-minutes at tt, ss_125 and ff_m40, signoff sim with
# up to three other benches beside it), one thread each, so the loop bench
# comes first. The model bench, which starts
# about half an hour in and ends last, comes next, and the gain bench shares
# the machine with the block benches. With the model bench above the loop bench,
# its fifteen decks left the closed runs about a quarter of a core each (CI
# run of commit 44911b9, stopped after 58 minutes).
BENCHES = {"model": (model_bench, MODEL_NICENESS),
           "loop":  (loop_bench, LOOP_NICENESS),
           "gain":  (gain_bench, GAIN_NICENESS)}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise BenchError("usage: python3 -m model.bench " + "|".join(BENCHES))
    bench, niceness = BENCHES[sys.argv[1]]
    corner = spice.Corner()
    corner.folder.mkdir(parents=True, exist_ok=True)
    try:
        os.nice(niceness)
    except PermissionError:
        print(f"# {sys.argv[1]} bench: priority left as it was", file=sys.stderr)
    bench(corner)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, ModelError, GainError, spice.SimulationError) as problem:
        print(f"{' '.join(sys.argv[1:]) or 'model'} bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
