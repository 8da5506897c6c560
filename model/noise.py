# ------------------------------------------------------------------------------
# noise.py    jitter estimate from device noise and loop transfer
# ------------------------------------------------------------------------------
"""Integrated jitter of the locked loop, 10 kHz to 100 MHz, reference excluded.

ngspice has no periodic noise analysis and its devices are silent in transient,
so every figure here is an estimate from simulated sensitivities and .noise of
the devices at their bias points, never a simulated random jitter."""

import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import pump, vco
from benches.measure import MeasureError, edges
from benches.spice import cells_in, columns, deck, run

F_LOW     = 10e3
F_HIGH    = 100e6
POINTS    = 801

# VCO kicks: trapezoidal at 0.4 ps, over 250 steps a cycle at 9.92 GHz
VCO_STEP      = 0.4e-12
VP_LOCK       = 0.60
KICKS         = 24
KICK_SPACING  = 8              # VCO cycles from one kick to the next
KICK_START    = 3.0e-9
KICK_CHARGE   = 5e-15
KICK_WIDTH    = 3e-12
READ_CYCLES   = (2.5, 0.4)     # phase read window, in cycles before the next kick
HARMONICS     = 6
PHASES        = 24             # bias points K across one cycle for the device noise
VCO_SWEEP     = "dec 4 1e4 1.6e10"

# control side
VI_HOLD_OHMS  = 10e6
TAP_CURRENT   = 2e-6
VP_STEP       = 0.05
VI_STEP       = 0.02
TAPS          = ("vg145", "vg130", "vg115", "vg100", "vbank")
INTEGRAL_TAPS = ("vg145", "vg130", "vg115")
GAIN_STOP     = 3.0e-9
GAIN_WINDOW   = 1.2e-9
CONTROL_SWEEP = "dec 10 1e3 1e9"
PUMP_SWEEP    = "dec 10 1e5 2e10"
HARMONICS_UP  = 40             # reference harmonics folded down by the pump gating
BASEBAND      = 1e6

# divider, cml2cmos and PFD
CHAIN_STEP    = 1e-12
CHAIN_STOP    = 7.5e-9
CHAIN_FROM    = 2.5e-9
CLOCK_LEVEL   = 1.65
CLOCK_SWING   = 0.35
EDGE          = 30e-12
EDGE_SWEEP    = "dec 5 1e4 3e11"

# switching nodes of the feedback and reference edges, by block
EDGE_NODES = {
    "divider":  [("xdiv.o1_p", "xdiv.o1_n"), ("xdiv.o2_p", "xdiv.o2_n"), ("xdiv.o3_p", "xdiv.o3_n"),
                 ("fb_p", "fb_n")],
    "cml2cmos": [("xcml.sp", "xcml.sn"), ("xcml.cb", None), ("xcml.oa", None), ("xcml.ob", None),
                 ("fb", None)],
    "pfd":      [("xpfd.fbn", None), ("xpfd.af", None), ("xpfd.db", None), ("xpfd.ds", None),
                 ("xpfd.da", None), ("dn", None), ("xpfd.refn", None), ("xpfd.ar", None),
                 ("xpfd.ub", None), ("xpfd.us", None), ("xpfd.ua", None), ("up", None)],
}

# supply and bench loads and the coil (counted with the VCO) are left out
CONTROL_GROUPS = (("xflt.xr.", "r"), ("xflt.", "r"), ("xbias.", "vref"), ("xcpp.", "cp_prop"),
                  ("xcpi.", "cp_int"), ("xvco.", "ladder"), ("rload_", None), ("xcoil.", None),
                  ("rcc", None), ("rdd", None))

SOURCES = ("vco", "ladder", "cp_prop", "cp_int", "r", "vref", "divider", "cml2cmos", "pfd")


class NoiseError(MeasureError):
    pass


# ------------------------------------------------------------------------------
# Transfer and integration
# ------------------------------------------------------------------------------

def offsets(points=POINTS, low=F_LOW, high=F_HIGH):
    """Offset grid, evenly spaced in log frequency."""
    return np.logspace(np.log10(low), np.log10(high), points)


def integrate(f, density):
    """Integral of a one-sided density over f, trapezoidal in log frequency."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != density.shape or f.size < 2:
        raise NoiseError("frequency and density differ in shape or are too short")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise NoiseError("the frequency grid must be positive and rising")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("a noise density is negative or not finite")
    area = density * f
    return float(np.sum((area[1:] + area[:-1]) / 2 * np.diff(np.log(f))))


def jitter(f, phase_density, carrier):
    """rms jitter (s) of a one-sided phase noise density S_phi (rad^2/Hz) on a carrier."""
    if not carrier > 0:
        raise NoiseError("the carrier frequency must be positive")
    return float(np.sqrt(integrate(f, phase_density)) / (2 * np.pi * carrier))


def ratio_of(closed_loop):
    """Divide ratio N, read as H(0) from the closed-loop transfer."""
    low = complex(closed_loop(np.array([1.0]))[0])
    ratio = abs(low)
    if not np.isfinite(ratio) or ratio < 1 or abs(ratio - round(ratio)) > 0.05 or abs(low.imag) > 0.05 * ratio:
        raise NoiseError(f"H(0) = {low:.4g} is not a whole divide ratio")
    return int(round(ratio))


def transfers(closed_loop, f, ratio):
    """|H/N|^2 for sources at the PFD input and |1 - H/N|^2 for the VCO side."""
    h = np.asarray(closed_loop(f), dtype=complex)
    if h.shape != np.shape(f) or not np.all(np.isfinite(h)):
        raise NoiseError("the closed-loop transfer is misshapen or not finite")
    return np.abs(h / ratio) ** 2, np.abs(1 - h / ratio) ** 2


def frequency_to_phase(f, frequency_density):
    """S_phi (rad^2/Hz) of a VCO whose frequency noise is S_f (Hz^2/Hz)."""
    return np.asarray(frequency_density, dtype=float) / np.asarray(f, dtype=float) ** 2


def edge_density(sigma, f_ref, f):
    """Phase density at the PFD (rad^2/Hz of the reference) of white edge jitter sigma (s rms)."""
    if sigma < 0 or f_ref <= 0:
        raise NoiseError("edge jitter and reference must be positive")
    if np.max(f) > f_ref / 2 * (1 + 1e-9):
        raise NoiseError("sampled edge jitter is defined up to half the reference only")
    return np.full(np.shape(f), (2 * np.pi * f_ref) ** 2 * 2 * sigma ** 2 / f_ref)


def gated_weight(duty, f_ref, frequency, density, baseband=BASEBAND, harmonics=HARMONICS_UP):
    """Share of a source's baseband density left after gating it with a duty.

    A stationary source switched on for a share duty of every reference cycle
    folds its density at each harmonic m f_ref down with (duty sinc(m duty))^2,
    so a white source keeps duty and one narrower than f_ref / 2 keeps duty^2.
    Harmonics beyond the last take its level."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not 0 < duty <= 1:
        raise NoiseError(f"duty {duty} lies outside 0 to 1")
    if baseband < frequency[0] or harmonics * f_ref > frequency[-1]:
        raise NoiseError("the sweep does not cover the baseband and the folded harmonics")
    m = np.arange(-harmonics, harmonics + 1)
    at = np.where(m == 0, baseband, np.abs(m) * f_ref)
    level = np.exp(np.interp(np.log(at), np.log(frequency), np.log(density + 1e-300)))
    base = level[harmonics]
    if not base > 0:
        return duty
    weights = (duty * np.sinc(m * duty)) ** 2
    return float((np.sum(weights * level) + (duty - np.sum(weights)) * level[-1]) / base)


# ------------------------------------------------------------------------------
# ngspice noise output
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ASCII rawfile with real values, by name."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path} was not written")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    names = []
    index = 0
    while index < len(lines) and lines[index].strip() != "Values:":
        line = lines[index]
        if line.startswith("\t") and header.get("variables") is not None:
            words = line.split()
            if len(words) < 2 or words[0] != str(len(names)):
                raise NoiseError(f"{path}: variable line {line!r} is out of order")
            names.append(words[1].lower())
        elif ":" in line:
            key, _, value = line.partition(":")
            header[key.strip().lower()] = value.strip()
        index += 1
    if index == len(lines):
        raise NoiseError(f"{path}: no Values section")
    if header.get("flags", "").lower() != "real":
        raise NoiseError(f"{path}: only real data is read, the flags are {header.get('flags')!r}")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: the header lacks the variable or point count") from None
    if count != len(names) or count < 2 or points < 1:
        raise NoiseError(f"{path}: {len(names)} variables listed, {count} declared, {points} points")

    words = " ".join(lines[index + 1:]).split()
    if len(words) != points * (count + 1):
        raise NoiseError(f"{path}: {len(words)} values, {points * (count + 1)} expected")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)) or not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: point numbers are out of order or a value is not finite")

    # OSDI devices list some noise parts twice under one name, and those add in power
    vectors = {}
    for k, name in enumerate(names):
        if name not in vectors:
            vectors[name] = table[:, k + 1]
        elif name.startswith("onoise_"):
            vectors[name] = np.hypot(vectors[name], table[:, k + 1])
        else:
            raise NoiseError(f"{path}: {name} appears twice")
    return vectors


def device_spectra(vectors, where="", flicker=False):
    """Output noise (V/sqrt(Hz)) by device from one noise1 plot, with its frequency.

    ngspice lists each device's total and then its parts as NAME_PART. The
    totals must add up to onoise_spectrum. With flicker, each device gives its
    total and the part of it named flicker or 1overf."""
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise NoiseError(f"{where}: frequency or onoise_spectrum is missing")
    listed = [name[7:] for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    found = set(listed)
    totals = {}
    slow = {}
    for name in listed:
        parts = name.split("_")
        owner = next(("_".join(parts[:k]) for k in range(1, len(parts)) if "_".join(parts[:k]) in found), None)
        if owner is None:
            totals[name] = vectors["onoise_" + name]
        elif "flicker" in name[len(owner):] or "1overf" in name[len(owner):]:
            slow[owner] = np.hypot(slow.get(owner, 0.0), vectors["onoise_" + name])
    if not totals:
        raise NoiseError(f"{where}: no device contributions, so the noise ran without its points-per-summary")
    total = vectors["onoise_spectrum"]
    added = np.sqrt(sum(value ** 2 for value in totals.values()))
    if np.any(np.abs(added - total) > 0.01 * total + 1e-30):
        raise NoiseError(f"{where}: device contributions do not add up to the output noise")
    if flicker:
        zero = np.zeros_like(total)
        return vectors["frequency"], {strip_kind(name): (value, np.minimum(slow.get(name, zero), value))
                                      for name, value in totals.items()}
    return vectors["frequency"], {strip_kind(name): value for name, value in totals.items()}


def strip_kind(name):
    """Instance path of a device from its noise name (r.xflt.xr.r1 is xflt.xr.r1)."""
    head, dot, rest = name.partition(".")
    return rest if dot and len(head) <= 2 else name


def group_of(device, groups):
    for prefix, group in groups:
        if device.startswith(prefix):
            return group
    raise NoiseError(f"device {device} belongs to no noise source")


def output_spectrum(vectors, where=""):
    """Frequency and output noise (V/sqrt(Hz)) of a noise1 plot without device listing."""
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise NoiseError(f"{where}: frequency or onoise_spectrum is missing")
    total = vectors["onoise_spectrum"]
    if np.any(total < 0) or not np.any(total > 0):
        raise NoiseError(f"{where}: the output noise is negative or zero throughout")
    return vectors["frequency"], total


def noise_lines(output, source, sweep, file, devices=True):
    """Control lines of one noise analysis written to an ASCII rawfile."""
    summary = " 1" if devices else ""
    return [f"noise {output} {source} {sweep}{summary}", "setplot previous", f"write {file}", "destroy all"]


def noise_deck(corner, title, body, parents=()):
    text = deck(corner, title, body, parents)
    for part in (text, corner.header.read_text()):
        if re.search(r"(?im)^(?!\s*\*).*\bklu\b", part):
            raise NoiseError(f"{title}: KLU breaks .noise, so no noise deck may select it")
    return text


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------

def kick_times(period, kicks=KICKS, spacing=KICK_SPACING, start=KICK_START):
    """Centres of the kicks, each a further 1.25/kicks of a cycle into its cycle.

    The kicks step by a quarter more than an even share of the cycle, so they
    still cover it when the run's frequency is 0.1 % off the target."""
    return start + np.arange(kicks) * (spacing + 1.25 / kicks) * period


def kick_pwl(times, charge, width=KICK_WIDTH):
    """Triangular current pulses of the given charge, as PWL points."""
    peak = 2 * charge / width
    points = ["0 0"]
    for centre in times:
        points += [f"{centre - width / 2:.6e} 0", f"{centre:.6e} {peak:.6e}", f"{centre + width / 2:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def kick_response(quiet, kicked, times, period, read=READ_CYCLES):
    """Phase of each kick in the cycle (rad) and the phase step it caused (rad).

    quiet and kicked are the rising zero crossings of the two runs. The shift of
    the crossings is read before each following kick, once the amplitude has
    settled, and a step is the change of that shift. An earlier crossing is a
    phase advance."""
    quiet = np.asarray(quiet, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    times = np.asarray(times, dtype=float)
    if quiet.size != kicked.size or quiet.size < 4:
        raise NoiseError(f"the runs have {quiet.size} and {kicked.size} crossings, equal counts are needed")
    if np.any(np.abs(kicked - quiet) > period / 4):
        raise NoiseError("a kick moved the oscillator by more than a quarter cycle")
    if times.size < 2 or np.any(np.diff(times) <= 2 * period):
        raise NoiseError("kicks must be more than two cycles apart")
    shift = kicked - quiet
    ends = np.append(times[1:], times[-1] + np.median(np.diff(times)))

    def settled(before):
        inside = (quiet > before - read[0] * period) & (quiet < before - read[1] * period)
        if np.count_nonzero(inside) < 1:
            raise NoiseError(f"no crossing to read before {before:.4e} s")
        return float(np.mean(shift[inside]))

    if quiet[-1] < ends[-1] - read[1] * period or quiet[0] > times[0] - read[0] * period:
        raise NoiseError("the run does not cover the kicks and their read windows")
    levels = np.array([settled(times[0])] + [settled(end) for end in ends])
    steps = -2 * np.pi / period * np.diff(levels)

    phases = []
    for centre in times:
        before = quiet[quiet <= centre]
        if before.size == 0:
            raise NoiseError("a kick comes before the first crossing")
        phases.append(2 * np.pi * ((centre - before[-1]) / period % 1))
    return np.array(phases), steps


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Least-squares Fourier series through samples on one cycle, as a callable."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2 * harmonics + 2:
        raise NoiseError(f"{phases.size} samples are too few for {harmonics} harmonics")

    def basis(theta):
        theta = np.asarray(theta, dtype=float)
        columns_ = [np.ones_like(theta)]
        for n in range(1, harmonics + 1):
            columns_ += [np.cos(n * theta), np.sin(n * theta)]
        return np.column_stack(columns_)

    coefficients = np.linalg.lstsq(basis(phases), values, rcond=None)[0]
    return lambda theta: basis(np.atleast_1d(theta)) @ coefficients


def cyclostationary(sensitivity_p, sensitivity_n, power_p, power_n, power_sum):
    """Density of the ISF-weighted tank current at each bias point.

    sensitivity_* (rad/C) are the ISF of each tank node at the bias points, and
    power_* are the densities (A^2/Hz) of the current into coil_p, coil_n and
    their sum, whose excess gives the correlation of the two."""
    gp = np.asarray(sensitivity_p, dtype=float)[:, None]
    gn = np.asarray(sensitivity_n, dtype=float)[:, None]
    correlation = (np.asarray(power_sum) - np.asarray(power_p) - np.asarray(power_n)) / 2
    weighted = gp ** 2 * power_p + gn ** 2 * power_n + 2 * gp * gn * correlation
    return np.maximum(weighted, 0.0)


def coherent(sensitivity_p, sensitivity_n, power_p, power_n, power_sum):
    """Density of one slow source averaged over the cycle with the ISF's sign.

    The source's transfer to each tank node is taken to keep its sign over the
    cycle, and the sign between the two nodes comes from their correlation."""
    gp = np.asarray(sensitivity_p, dtype=float)[:, None]
    gn = np.asarray(sensitivity_n, dtype=float)[:, None]
    power_p, power_n = np.asarray(power_p, dtype=float), np.asarray(power_n, dtype=float)
    correlation = (np.asarray(power_sum) - power_p - power_n) / 2
    transfer = gp * np.sqrt(power_p) + np.sign(correlation) * gn * np.sqrt(power_n)
    return np.mean(transfer, axis=0) ** 2


# ------------------------------------------------------------------------------
# VCO decks
# ------------------------------------------------------------------------------

def lock_band(params, f_target):
    """Band code nearest the target, and the vi that reaches it there."""
    bands = np.asarray(params.band_hz, dtype=float)
    if bands.size != 32 or not np.all(np.isfinite(bands)):
        raise NoiseError("the band table needs 32 finite entries")
    code = int(np.argmin(np.abs(bands - f_target)))
    kvi, _ = params.gains(code)
    if not kvi > 0:
        raise NoiseError(f"Kvi of band {code} is not positive")
    vi = params.vi_centre + (f_target - bands[code]) / kvi
    return code, float(np.clip(vi, 0.45, 0.75))


def vco_parents(corner):
    if "coil" in cells_in(corner.netlist) or "coil.spice" in corner.header.read_text():
        return []
    return ["models/coil.spice"]


def kick_body(corner, name, code, vi, times, charge, stop):
    """The vco bench's testbench with a kick source on coil_p and the probes read here."""
    body = vco.testbench(corner, code, vi, VP_LOCK, False, stop, VCO_STEP)
    body = body[:body.index(".control")]
    probes = "v(coil_p) v(coil_n) v(xvco.base1) v(xvco.base2)"
    return body + f"""ikick 0 coil_p {kick_pwl(times, charge)}
.control
save {probes}
tran {VCO_STEP} {stop} 0 {VCO_STEP}
wrdata {name}.txt {probes}
.endc
"""


def forced_body(corner, code, vi, points, indices, nodeset="", operating_point=None):
    """The same testbench with the coil taken out and the tank and bases forced.

    The coil sits between its own pair of sources at the tank's mean level, so
    its noise joins the tank currents without its DC current. With div23_hs in
    reset and outbuf as loads, ngspice finds no operating point at some forced
    levels (tt and ss_125), so 20 fF on each buffer output stands in for them.
    operating_point names a rawfile for the first point's operating point
    alone, in place of the noise runs."""
    body = vco.testbench(corner, code, vi, VP_LOCK, False, 1e-9, VCO_STEP)
    body = body[:body.index("* KLU")]
    kept = []
    for line in body.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word in ("xcoil", "xdiv", "xout", "rlo"):
            continue
        if word == "vstart":
            line = f"vstart starts 0 {corner.vdd}"
        if word == "vrst":
            line = f"vrst rsts 0 {corner.vdd}"
        kept.append(line)
    first = points[indices[0]]
    mean = (first["coil_p"] + first["coil_n"]) / 2
    kept += ["cdp out_div_p 0 20f", "cdn out_div_n 0 20f", "cbp out_buf_p 0 20f", "cbn out_buf_n 0 20f",
             "rload_idiv1 idiv1 0 5k", "rload_iout iout 0 5k",
             f"vfp coil_p 0 dc {first['coil_p']:.6f} ac 1",
             f"vfn coil_n 0 dc {first['coil_n']:.6f}",
             f"vfb1 xvco.base1 0 dc {first['base1']:.6f}",
             f"vfb2 xvco.base2 0 dc {first['base2']:.6f}",
             f"vcp lp 0 dc {mean:.6f}",
             f"vcn ln 0 dc {mean:.6f}",
             "xcoil lp ln coil_ct 0 coil",
             "hsp np1 0 vfp 1", "hcp np np1 vcp 1",
             "hsn nn1 0 vfn 1", "hcn nn nn1 vcn 1",
             "es1 ns1 0 np 0 1", "es2 ns ns1 nn 0 1", nodeset,
             # start clamp released; without these the ss_125 operating point was missed
             f".nodeset v(xvco.startb)=0 v(xvco.start_h)={corner.vcc} v(xvco.steer)=0.78 v(xvco.vfloor)=0.78",
             ".control", "set filetype=ascii"]
    if operating_point:
        return "\n".join(kept + ["op", f"write {operating_point}", ".endc"]) + "\n"
    for k in indices:
        point = points[k]
        kept += [f"alter vfp dc = {point['coil_p']:.6f}", f"alter vfn dc = {point['coil_n']:.6f}",
                 f"alter vfb1 dc = {point['base1']:.6f}", f"alter vfb2 dc = {point['base2']:.6f}"]
        for label, node in (("p", "np"), ("n", "nn"), ("s", "ns")):
            kept += noise_lines(f"v({node})", "vfp", VCO_SWEEP, f"noise_vco_{k:02d}{label}.raw")
    kept.append(".endc")
    return "\n".join(kept) + "\n"


def start_kicks(corner, params, f_target, pool):
    """Quiet and kicked transients of the VCO at the lock band, as futures."""
    code, vi = lock_band(params, f_target)
    period = 1 / f_target
    times = kick_times(period)
    stop = times[-1] + (KICK_SPACING + 1) * period
    parents = vco_parents(corner)

    def transient(name, charge):
        text = deck(corner, f"noise {name}", kick_body(corner, name, code, vi, times, charge, stop), parents)
        run(corner, name, text)
        return columns(corner.folder / f"{name}.txt", 4)

    return {"code": code, "vi": vi, "times": times, "period": period,
            "quiet": pool.submit(transient, "noise_vco_quiet", 0.0),
            "kicked": pool.submit(transient, "noise_vco_kicked", KICK_CHARGE)}


def impulse_sensitivity(plan):
    """ISF of coil_p (rad/C) as a callable, and the bias points of one settled cycle."""
    t_quiet, p_quiet, n_quiet, b1, b2 = plan["quiet"].result()
    t_kicked, p_kicked, n_kicked, _, _ = plan["kicked"].result()
    times, period = plan["times"], plan["period"]
    crossings_quiet = edges(t_quiet, p_quiet - n_quiet, 0.0, "rise")
    crossings_kicked = edges(t_kicked, p_kicked - n_kicked, 0.0, "rise")
    window = crossings_quiet[(crossings_quiet > KICK_START - 6 * period) & (crossings_quiet < times[-1])]
    measured = float(np.mean(np.diff(window)))
    phases, steps = kick_response(crossings_quiet, crossings_kicked, times, measured)
    isf = fourier_fit(phases, steps / KICK_CHARGE)

    # bias points across the last whole cycle before the first kick
    start = crossings_quiet[crossings_quiet < times[0] - period][-1]
    thetas = 2 * np.pi * np.arange(PHASES) / PHASES
    at = start + thetas / (2 * np.pi) * measured
    points = [{"coil_p": float(p), "coil_n": float(n), "base1": float(c), "base2": float(d)}
              for p, n, c, d in zip(*(np.interp(at, t_quiet, trace) for trace in (p_quiet, n_quiet, b1, b2)))]
    figures = {"f_vco": 1 / measured, "isf_peak": float(np.max(np.abs(steps))) / KICK_CHARGE,
               "kick_phases": phases, "kick_steps": steps}
    return isf, thetas, points, figures


def bias_nodeset(vectors):
    """A .nodeset line holding every node of the bias cell at an operating point."""
    found = [f"{name}={values[0]:.6g}" for name, values in vectors.items()
             if name.startswith("v(xbias.") and values.size == 1]
    if not found:
        raise NoiseError("the operating point holds no node of the bias cell")
    return ".nodeset " + " ".join(found)


def start_phases(corner, plan, points, pool):
    """The .noise decks at the bias points, in two halves side by side.

    At ss_125 Newton lost the bandgap at some forced levels, so each half
    starts the bias cell from its operating point at the first bias point."""
    parents = vco_parents(corner)
    code, vi = plan["code"], plan["vi"]

    def bias_point():
        text = deck(corner, "noise noise_vco_bias", forced_body(corner, code, vi, points, [0],
                                                                operating_point="noise_vco_bias.raw"), parents)
        run(corner, "noise_vco_bias", text)
        return bias_nodeset(read_raw(corner.folder / "noise_vco_bias.raw"))

    def half(number, indices, nodeset):
        name = f"noise_vco_phases_{number}"
        text = forced_body(corner, code, vi, points, indices, nodeset.result())
        run(corner, name, noise_deck(corner, f"noise {name}", text, parents))

    nodeset = pool.submit(bias_point)
    return [nodeset] + [pool.submit(half, number, list(range(number, PHASES, 2)), nodeset) for number in (0, 1)]


def vco_phase_noise(corner, isf, thetas, f, f_target):
    """S_phi (rad^2/Hz) of the free-running VCO at the offsets f.

    The ISF of coil_p comes from charge kicks at KICKS phases, and that of
    coil_n is the same half a cycle on. At each of PHASES bias points the
    noise currents into coil_p, coil_n and their sum give the ISF-weighted
    density, correlation included. White noise is that density at the carrier
    averaged over the cycle. Flicker is averaged over the cycle for each
    device with the ISF's sign, so it enters through the ISF's mean."""
    white_power = {label: [] for label in "pns"}
    slow_power = {label: [] for label in "pns"}
    frequency = None
    for k in range(PHASES):
        for label in "pns":
            where = f"noise_vco_{k:02d}{label}"
            sweep, devices = device_spectra(read_raw(corner.folder / f"{where}.raw"), where, flicker=True)
            if frequency is None:
                frequency = sweep
            elif sweep.shape != frequency.shape or not np.allclose(sweep, frequency):
                raise NoiseError(f"{where}: its frequencies differ from the first bias point")
            white_power[label].append(sum(total ** 2 for total, _ in devices.values()))
            slow_power[label].append({device: part ** 2 for device, (_, part) in devices.items()})
    gp, gn = isf(thetas), isf(thetas + np.pi)
    weighted = cyclostationary(gp, gn, *(np.array(white_power[label]) for label in "pns"))

    log_f = np.log(frequency)
    white = float(np.mean([np.exp(np.interp(np.log(f_target), log_f, np.log(row + 1e-300))) for row in weighted]))
    slow = np.zeros_like(frequency)
    for device in set().union(*slow_power["p"]):
        rows = [np.array([slow_power[label][k].get(device, 0.0 * frequency) for k in range(PHASES)])
                for label in "pns"]
        slow += coherent(gp, gn, *rows)
    flicker = np.exp(np.interp(np.log(f), log_f, np.log(slow + 1e-300)))
    density = (white + flicker) / (2 * np.pi * f) ** 2
    figures = {"isf_rms": float(np.sqrt(np.mean(gp ** 2))), "white": white,
               "flicker_share_1mhz": float(np.interp(np.log(1e6), np.log(f), flicker / (white + flicker)))}
    return density, figures


# ------------------------------------------------------------------------------
# Control side
# ------------------------------------------------------------------------------

def start_taps(corner, code, vi, pool):
    """VCO runs without and with a small current into each ladder tap, and with
    vp and then vi raised, as futures."""
    parents = vco_parents(corner)
    probes = " ".join(f"v(xvco.{tap})" for tap in TAPS)

    def gain_run(index):
        name = f"noise_tap_{index + 1}"
        vp = VP_LOCK + VP_STEP if index == len(TAPS) else VP_LOCK
        raised = vi + VI_STEP if index == len(TAPS) + 1 else vi
        body = vco.testbench(corner, code, raised, vp, False, GAIN_STOP, vco.STEP)
        body = body[:body.index(".control")]
        if 0 <= index < len(TAPS):
            body += f"itap 0 xvco.{TAPS[index]} dc {TAP_CURRENT}\n"
        body += f""".control
save v(coil_p) v(coil_n) {probes}
tran {vco.STEP} {GAIN_STOP} 0 {vco.STEP}
wrdata {name}.txt v(coil_p)-v(coil_n) {probes}
.endc
"""
        run(corner, name, deck(corner, f"noise {name}", body, parents))
        t, tank, *taps = columns(corner.folder / f"{name}.txt", 1 + len(TAPS))
        return vco.window_frequency(t, tank, GAIN_WINDOW), np.array([tap[-1] for tap in taps])

    return [pool.submit(gain_run, index) for index in range(-1, len(TAPS) + 2)]


def tap_gains(futures):
    """Frequency gain (Hz/V) of each ladder tap, all taps' shifts taken together,
    and of vp and vi at the same point."""
    results = [future.result() for future in futures]
    base_f, base_v = results[0]
    shifts = np.array([result[1] - base_v for result in results[1:1 + len(TAPS)]])
    changes = np.array([result[0] - base_f for result in results[1:1 + len(TAPS)]])
    if np.min(np.abs(np.diag(shifts))) < 1e-3:
        raise NoiseError("a tap current moved its tap by less than 1 mV")
    gains = dict(zip(TAPS, np.linalg.solve(shifts, changes)))
    gains["vp"] = (results[-2][0] - base_f) / VP_STEP
    gains["vi"] = (results[-1][0] - base_f) / VI_STEP
    if not gains["vp"] > 0 or not gains["vi"] > 0:
        raise NoiseError(f"raising vp or vi moved the VCO by {results[-2][0] - base_f:.4g} or "
                         f"{results[-1][0] - base_f:.4g} Hz")
    return gains


def gate_gains(gains):
    """Gain (Hz/V) of each varactor gate, each pair sharing its tap's gain equally.

    The proportional gates take exactly the opposite of the vp gain between
    them, because their varactors see only the gate-to-vp voltage. The 1.0 V
    tap feeds only those gates, so its own gain is not used. The bank's off
    nodes follow vbank, whose gain is taken at the tap itself."""
    kvp = gains["vp"]
    gates = {"gpp": -kvp / 2, "gpn": -kvp / 2}
    for tap, section in zip(INTEGRAL_TAPS, ("1", "2", "3")):
        gates[f"gip{section}"] = gains[tap] / 2
        gates[f"gin{section}"] = gains[tap] / 2
    gates["vbank"] = gains["vbank"]
    return gates


def control_body(corner, params, code, vi, state, gates, nodeset=""):
    """Bias, both pumps held on or off, filter and VCO, with the frequency deviation as output.

    vi has no DC path of its own, so a noiseless 10 Mohm from the lock level
    holds it (a pole near 1 kHz)."""
    vdd = corner.vdd
    on = state == "on"
    kvi, kvp = params.gains(code)
    bits = "\n".join(f"vb{k} b{k} 0 {vdd if code >> k & 1 else 0}" for k in range(5))
    terms = [f"{kvp:+.6e}*v(vp)", f"{kvi:+.6e}*v(vi)"]
    terms += [f"{gain:+.6e}*v(xvco.{gate})" for gate, gain in gates.items()]
    return pump.supplies(corner) + f"""
vup up 0 {vdd if on else 0}
vupb upb 0 {0 if on else vdd}
vdn dn 0 {vdd if on else 0}
vdnb dnb 0 {0 if on else vdd}
ven en 0 {vdd}
vhold hold 0 0
vpre precharge 0 0
{pump.pumps(1.0)}
xflt vp vref vi 0 filter
{bits}
rload_ivco ivco 0 5k
xvco vp vi b0 b1 b2 b3 b4 0 0 ivco coil_p coil_n coil_ct odp odn obp obn vcc 0 vco
xcoil coil_p coil_n coil_ct 0 coil
vvi vis 0 dc {vi:.6f} ac 1
rvi vis vi {VI_HOLD_OHMS:g} noisy=0
bfdev fdev 0 v = {" ".join(terms)}
{nodeset}
.control
set filetype=ascii
{chr(10).join(noise_lines("v(fdev)", "vvi", CONTROL_SWEEP, f"noise_control_{state}.raw"))}
.endc
"""


def pump_body(corner, vi):
    """Both pumps on into held vp and vi, with their output currents as outputs."""
    vdd = corner.vdd
    lines = [".control", "set filetype=ascii"]
    lines += noise_lines("v(ip)", "vvp", PUMP_SWEEP, "noise_pump_p.raw")
    lines += noise_lines("v(ii)", "vvp", PUMP_SWEEP, "noise_pump_i.raw")
    return pump.supplies(corner) + f"""
rload_ivco ivco 0 5k
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
ven en 0 {vdd}
vhold hold 0 0
vpre precharge 0 0
{pump.pumps(1.0)}
vvp vp 0 dc {VP_LOCK} ac 1
vvi vi 0 dc {vi:.6f}
hp ip 0 vvp 1
hi ii 0 vvi 1
""" + "\n".join(lines + [".endc"]) + "\n"


def start_control(corner, params, code, vi, gates, pool, nodeset):
    """The control-side .noise decks with the pumps on and off, and the pump's own.

    At ss_125 Newton lost the bandgap in the deck with the pumps off, so both
    start the bias cell from the VCO decks' bias point (nodeset, a future)."""
    parents = vco_parents(corner)

    def control(state):
        body = control_body(corner, params, code, vi, state, gates, nodeset.result())
        run(corner, f"noise_control_{state}", noise_deck(corner, f"noise noise_control_{state}", body, parents))

    futures = [pool.submit(control, state) for state in ("on", "off")]
    pumps = noise_deck(corner, "noise noise_pump", pump_body(corner, vi))
    futures.append(pool.submit(run, corner, "noise_pump", pumps))
    return futures


def pump_weights(corner, duty, f_ref):
    """Gated share of each pump device's noise, from its output current spectrum.

    Noise that rises with frequency reaches the output through capacitance and
    not through the switches, so no device is given more than the duty."""
    weights = {}
    for label, prefix in (("p", "xcpp."), ("i", "xcpi.")):
        where = f"noise_pump_{label}"
        frequency, devices = device_spectra(read_raw(corner.folder / f"{where}.raw"), where)
        for device, value in devices.items():
            if device.startswith(prefix):
                weights[device] = min(gated_weight(duty, f_ref, frequency, value ** 2), duty)
    return weights


def control_noise(corner, f, duty, f_ref):
    """Frequency noise (Hz^2/Hz) at the offsets f by control-side source, weighted by
    duty, the share of the left-out bench parts, and each pump's mean gated share.

    In the on state a pump device counts with its gated share, every other
    device with the duty. In the off state every device counts with 1 - duty."""
    weights = pump_weights(corner, duty, f_ref)
    grouped = {}
    pumps = {"cp_prop": [0.0, 0.0], "cp_int": [0.0, 0.0]}
    for state in ("on", "off"):
        frequency, devices = device_spectra(read_raw(corner.folder / f"noise_control_{state}.raw"),
                                            f"noise_control_{state}")
        sums = {}
        for device, value in devices.items():
            group = group_of(device, CONTROL_GROUPS)
            weight = weights.get(device, duty) if state == "on" else 1 - duty
            sums[group] = sums.get(group, 0.0) + weight * value ** 2
            if state == "on" and group in pumps:
                level = np.interp(np.log(BASEBAND), np.log(frequency), value ** 2)
                pumps[group][0] += weight * level
                pumps[group][1] += level
        grouped[state] = {group: np.interp(np.log(f), np.log(frequency), value) for group, value in sums.items()}
    groups = set(grouped["on"]) | set(grouped["off"])
    result = {group: grouped["on"].get(group, 0.0 * f) + grouped["off"].get(group, 0.0 * f) for group in groups}
    left_out = result.pop(None, 0.0 * f)
    share = integrate(f, frequency_to_phase(f, left_out)) / integrate(f, frequency_to_phase(f, sum(result.values())))
    gated = {group: kept / whole if whole > 0 else duty for group, (kept, whole) in pumps.items()}
    return result, share, gated


# ------------------------------------------------------------------------------
# Divider, cml2cmos and PFD
# ------------------------------------------------------------------------------

def chain_body(corner, f_carrier, f_ref, static=False):
    """Divider chain from a CML clock, cml2cmos and the PFD with the pumps as load.

    static holds the chain in reset, with clock and reference low, for the
    DC noise decks."""
    vdd = corner.vdd
    period = 1 / f_ref
    loads = "\n".join(f"rload_{name} {name} 0 5k" for name in ("ivco", "iout", "ictl"))
    if static:
        clock = (f"vclkp clkps 0 dc {CLOCK_LEVEL - CLOCK_SWING}\n"
                 f"vclkn clkns 0 dc {CLOCK_LEVEL + CLOCK_SWING}")
        reset = f"vrst rsts 0 dc {vdd}"
        reference = "vrin refs 0 dc 0 ac 1"
    else:
        clock = (f"vclkp clkps 0 sin({CLOCK_LEVEL} {CLOCK_SWING} {f_carrier:.6e})\n"
                 f"vclkn clkns 0 sin({CLOCK_LEVEL} {CLOCK_SWING} {f_carrier:.6e} 0 0 180)")
        reset = f"vrst rsts 0 pwl(0 {vdd} 0.3n {vdd} 0.33n 0)"
        reference = f"vrin refs 0 pulse(0 {vdd} 1n {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})"
    return f"""
vdd vdds 0 {vdd}
rdd vdds vdd 0.1
vcc vccs 0 {corner.vcc}
rcc vccs vcc 0.1
xbias vcc vcc vbg vref ivco idiv1 idiv2 idiv3 idiv4 icml iout icp_p icp_i ictl ihold vcc vdd 0 bias
{loads}
{clock}
rclkp clkps clk_p 50
rclkn clkns clk_n 50
{reset}
rrst rsts rst 100
vp0 p0 0 {vdd}
xdiv clk_p clk_n p0 p0 p0 p0 rst fb_p fb_n idiv1 idiv2 idiv3 idiv4 vcc 0 divchain
xcml fb_p fb_n fb icml vcc vdd 0 cml2cmos
{reference}
rrin refs ref 50
ven en 0 {vdd}
xpfd ref fb en up upb dn dnb vdd 0 pfd
vhold hold 0 0
vpre precharge 0 0
vvp vp 0 {VP_LOCK}
vvi vi 0 0.6
{pump.pumps(1.0)}
"""


def node_expression(pair):
    positive, negative = pair
    return f"v({positive},{negative})" if negative else f"v({positive})"


def slews(t, traces, start):
    """Mean |dv/dt| of each node at its crossings after start (zero for a pair,
    mid-swing for one node), and the frequency of a sine of equal swing and slew."""
    found = {}
    late = t > start
    for pair, trace in traces.items():
        v = trace[late]
        level = 0.0 if pair[1] else (v.max() + v.min()) / 2
        slope = np.gradient(v, t[late])
        crossing = np.flatnonzero(np.diff(np.sign(v - level)) != 0)
        if crossing.size < 2:
            raise NoiseError(f"{node_expression(pair)} does not switch in the chain run")
        rate = float(np.mean(np.abs(slope[crossing] + slope[crossing + 1]) / 2))
        found[pair] = (rate, rate / (np.pi * (v.max() - v.min())))
    return found


def edge_pairs():
    return [pair for block in EDGE_NODES.values() for pair in block]


def start_edges(corner, f_carrier, f_ref, pool):
    """The chain transient and the static noise decks (the nodes in two halves), as futures."""
    parents = ["circuits/divchain.spice"]
    pairs = edge_pairs()
    probes = " ".join(node_expression(pair) for pair in pairs)
    saves = " ".join(sorted({f"v({node})" for pair in pairs for node in pair if node}))
    transient = chain_body(corner, f_carrier, f_ref) + f""".control
save {saves}
tran {CHAIN_STEP} {CHAIN_STOP} 0 {CHAIN_STEP}
wrdata noise_chain.txt {probes}
.endc
"""
    futures = [pool.submit(run, corner, "noise_chain", deck(corner, "noise noise_chain", transient, parents))]
    for half in (0, 1):
        lines = [".control", "set filetype=ascii"]
        for index in range(half, len(pairs), 2):
            lines += noise_lines(node_expression(pairs[index]), "vrin", EDGE_SWEEP, f"noise_edge_{index:02d}.raw",
                                 devices=False)
        body = chain_body(corner, f_carrier, f_ref, static=True) + "\n".join(lines + [".endc"]) + "\n"
        futures.append(pool.submit(run, corner, f"noise_edge_{half}",
                                   noise_deck(corner, f"noise noise_edge_{half}", body, parents)))
    return futures


def edge_jitter(corner):
    """rms edge jitter (s) at the PFD by block: static node noise over the node's slew.

    A node's noise is integrated with the chain held in reset. Across a
    switching edge the node settles like the held node, so this stands for the
    noise at the switching point.
    Noise is integrated only up to the frequency of a sine with the edge's own
    swing and slew, because faster noise averages out over the transition."""
    pairs = edge_pairs()
    t, *traces = columns(corner.folder / "noise_chain.txt", len(pairs))
    rates = slews(t, dict(zip(pairs, traces)), CHAIN_FROM)
    blocks = {}
    details = {}
    for block, members in EDGE_NODES.items():
        total = 0.0
        for pair in members:
            index = pairs.index(pair)
            slope, band = rates[pair]
            where = f"noise_edge_{index:02d}"
            frequency, spectrum = output_spectrum(read_raw(corner.folder / f"{where}.raw"), where)
            inside = frequency < band
            if np.count_nonzero(inside) < 2 or band > frequency[-1]:
                raise NoiseError(f"{where}: the sweep does not cover the edge band {band / 1e9:.2f} GHz")
            grid = np.append(frequency[inside], band)
            sigma_v = np.sqrt(integrate(grid, np.interp(grid, frequency, spectrum ** 2)))
            details[node_expression(pair)] = (sigma_v, slope, band, sigma_v / slope)
            total += (sigma_v / slope) ** 2
        blocks[block] = float(np.sqrt(total))
    return blocks, details


# ------------------------------------------------------------------------------
# Densities on file
# ------------------------------------------------------------------------------

def write_densities(path, f, output):
    """Output phase noise S_phi (rad^2/Hz) by source and in total, a column each."""
    f = np.asarray(f, dtype=float)
    unknown = set(output) - set(SOURCES)
    if unknown:
        raise NoiseError("sources outside the budget: " + ", ".join(sorted(unknown)))
    table = [np.broadcast_to(np.asarray(output.get(source, 0.0 * f), dtype=float), f.shape)
             for source in SOURCES]
    table.append(sum(table))
    np.savetxt(path, np.column_stack([f] + table), fmt="%.6e",
               header="offset_hz " + " ".join(SOURCES) + " total")


def read_densities(path):
    """Offsets and the densities by source that write_densities left, total included."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} was not written")
    lines = path.read_text().splitlines()
    names = lines[0].lstrip("# ").split() if lines and lines[0].startswith("#") else []
    if names != ["offset_hz", *SOURCES, "total"]:
        raise NoiseError(f"{path}: header {names} does not name the offset, the sources and the total")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from error
    if data.shape[1] != len(names) or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: misshapen or not finite")
    f = data[:, 0]
    if np.any(f <= 0) or np.any(np.diff(f) <= 0) or np.any(data[:, 1:] < 0):
        raise NoiseError(f"{path}: offsets not rising or a density below zero")
    return f, {name: data[:, column] for column, name in enumerate(names[1:], start=1)}


# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------

def estimate(corner, params, closed_loop):
    """rms jitter (s) by source and in total, 10 kHz to 100 MHz, reference excluded."""
    began = time.time()
    corner.folder.mkdir(parents=True, exist_ok=True)
    f_ref = float(params.f_ref)
    ratio = ratio_of(closed_loop)
    carrier = ratio * f_ref
    f = offsets()
    reference_side, vco_side = transfers(closed_loop, f, ratio)

    # three ngspice runs at a time, later decks waiting only for what they read
    with ThreadPoolExecutor(3) as pool:
        plan = start_kicks(corner, params, carrier, pool)
        code, vi = plan["code"], plan["vi"]
        taps = start_taps(corner, code, vi, pool)
        gains = tap_gains(taps)
        gates = gate_gains(gains)
        isf, thetas, points, kick_figures = impulse_sensitivity(plan)
        phase_runs = start_phases(corner, plan, points, pool)
        control_runs = start_control(corner, params, code, vi, gates, pool, phase_runs[0])
        edge_runs = start_edges(corner, carrier, f_ref, pool)
        for future in edge_runs + control_runs + phase_runs:
            future.result()
    simulated = time.time() - began

    duty = float(np.clip((params.trst + abs(params.lock_point(vi))) * f_ref, 0.0, 1.0))
    vco_density, vco_figures = vco_phase_noise(corner, isf, thetas, f, carrier)
    control, left_out, gated = control_noise(corner, f, duty, f_ref)
    blocks, details = edge_jitter(corner)

    # every density is carried to output phase (rad^2/Hz of the carrier)
    output = {"vco": vco_density * vco_side}
    for group, density in control.items():
        output[group] = frequency_to_phase(f, density) * vco_side
    for block, sigma in blocks.items():
        output[block] = edge_density(sigma, f_ref, f) * ratio ** 2 * reference_side
    unknown = set(output) - set(SOURCES)
    if unknown:
        raise NoiseError("sources outside the budget: " + ", ".join(sorted(unknown)))

    write_densities(corner.folder / "noise_density.txt", f, output)
    result = {source: jitter(f, output.get(source, 0.0 * f), carrier) for source in SOURCES}
    result["total"] = jitter(f, sum(output.values()), carrier)

    def level(offset):
        return 10 * np.log10(np.interp(np.log(offset), np.log(f), vco_density) / 2)

    kvi, kvp = params.gains(code)
    lines = [f"corner {corner.name}, carrier {carrier / 1e9:.4f} GHz, N {ratio}, pump duty {duty:.4f}",
             f"band {code}, vi {vi:.4f} V, Kvp {kvp / 1e6:.1f} MHz/V, Kvi {kvi / 1e6:.1f} MHz/V",
             f"kicked run {kick_figures['f_vco'] / 1e9:.4f} GHz, ISF peak {kick_figures['isf_peak']:.4e} rad/C, "
             f"rms {vco_figures['isf_rms']:.4e} rad/C",
             "kick phase (cycles) and ISF (rad/C): " + ", ".join(
                 f"{phase / (2 * np.pi):.3f} {step / KICK_CHARGE:+.3e}"
                 for phase, step in zip(kick_figures["kick_phases"], kick_figures["kick_steps"])),
             f"VCO free-running L(1 MHz) {level(1e6):.2f} dBc/Hz, L(10 MHz) {level(10e6):.2f} dBc/Hz, "
             f"flicker share at 1 MHz {vco_figures['flicker_share_1mhz'] * 100:.1f} %",
             "gate gains (MHz/V): " + ", ".join(f"{gate} {gain / 1e6:.1f}" for gate, gain in gates.items()),
             f"measured here: vp {gains['vp'] / 1e6:.1f} MHz/V against Kvp {kvp / 1e6:.1f} MHz/V, "
             f"vi {gains['vi'] / 1e6:.1f} MHz/V against Kvi {kvi / 1e6:.1f} MHz/V, integral gates "
             f"together {-sum(g for n, g in gates.items() if n.startswith('gi')) / 1e6:.1f} MHz/V "
             f"(vbank {gains['vbank'] / 1e6:.1f} MHz/V) "
             f"against Kvi {kvi / 1e6:.1f} MHz/V",
             f"control-side noise of supply and bench parts and coil, left out: {left_out * 100:.3f} % of the rest",
             "on-state noise kept by the gating at 1 MHz, against the duty: " + ", ".join(
                 f"{group} {share:.4f}" for group, share in gated.items())]
    lines += [f"edge {node}: {sigma_v * 1e6:.1f} uV to {band / 1e9:.1f} GHz over {slope / 1e9:.2f} V/ns, "
              f"{sigma * 1e15:.2f} fs" for node, (sigma_v, slope, band, sigma) in details.items()]
    lines += [f"jitter {source} {value * 1e15:.2f} fs" for source, value in result.items()]
    lines.append(f"ngspice {simulated:.0f} s, in all {time.time() - began:.0f} s")
    (corner.folder / "noise_summary.txt").write_text("\n".join(lines) + "\n")
    return result
