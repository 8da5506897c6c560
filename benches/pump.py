# ------------------------------------------------------------------------------
# pump.py    pump currents, static offset, proportional response and spur
# ------------------------------------------------------------------------------

import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches.measure import MeasureError, edges, frequency
from benches.spice import Corner, SimulationError, cells_in, columns, deck, run

FREF    = 320e6
PERIOD  = 1 / FREF
VI_LOW  = 0.40
VI_HIGH = 0.80
VI_MID  = 0.60
VP_MID  = 0.60

# The up/down mismatch is set inside both pumps by their up_scale parameter,
# which scales the width of the up source devices, so the dump and cascode
# nodes carry it as they would in silicon.
MISMATCH     = 0.03
SCALES       = {"": 1.0, "_up3": 1 + MISMATCH, "_dn3": 1 - MISMATCH}
APPLIED_PCT  = (2.0, 4.0)   # change of mismatch_pct that a scaled pump must show

LOCK_STEP    = 5e-12        # largest step; the edges get their own
LOCK_CYCLES  = 16
SETTLED      = 8
SEARCH_TAUS  = (-5e-12, 5e-12)
EDGE         = 30e-12

# VCO runs: trapezoidal at 0.9 ps, at least 100 steps a cycle up to 11.1 GHz
VCO_STEP     = 0.9e-12
BAND_STOP    = 4.0e-9
BAND_WINDOW  = 1.5e-9
SEARCH_CODES = (8, 20)
TARGET       = 9.92e9
GAIN_SEGMENTS = (          # segment start and end, vi, vp
    (0.0,   3.5e-9, 0.57, 0.60),
    (3.5e-9, 5.0e-9, 0.63, 0.60),
    (5.0e-9, 6.5e-9, 0.63, 0.65),
    (6.5e-9, 8.0e-9, 0.63, 0.55),
)
GAIN_WINDOW = 1.0e-9

SPARE_OUTPUTS = ("idiv1", "idiv2", "idiv3", "idiv4", "icml", "iout", "ictl")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def _sweep(v, i):
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if v.ndim != 1 or v.shape != i.shape or v.size < 3:
        raise MeasureError(f"a current sweep needs matching voltage and current columns, got {v.shape} and {i.shape}")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise MeasureError("the current sweep holds a value that is not finite")
    if np.any(np.diff(v) <= 0):
        raise MeasureError("the swept voltage does not rise")
    return v, i


def current_at(v, i, at):
    """Current of a sweep at one voltage, by linear interpolation."""
    v, i = _sweep(v, i)
    if not v[0] <= at <= v[-1]:
        raise MeasureError(f"{at} V lies outside the sweep ({v[0]} to {v[-1]} V)")
    return float(np.interp(at, v, i))


def droop_pct(v, i, low=VI_LOW, high=VI_HIGH, mid=VI_MID):
    """Largest change of a pump current over low..high from its value at mid, in %."""
    v, i = _sweep(v, i)
    if v[0] > low + 1e-9 or v[-1] < high - 1e-9:
        raise MeasureError(f"the sweep ({v[0]} to {v[-1]} V) does not cover {low} to {high} V")
    centre = current_at(v, i, mid)
    if abs(centre) < 1e-9:
        raise MeasureError("the pump carries no current at mid-range")
    inside = (v >= low - 1e-9) & (v <= high + 1e-9)
    ends = np.array([current_at(v, i, low), current_at(v, i, high)])
    spread = np.concatenate([i[inside], ends])
    return float(np.max(np.abs(spread - centre)) / abs(centre) * 100)


def worst(values):
    """The entry of largest magnitude, sign kept."""
    values = [float(value) for value in values]
    if not values or not np.all(np.isfinite(values)):
        raise MeasureError("no finite value to pick the worst from")
    return max(values, key=abs)


def mismatch_pct(up, down):
    """(Iup - Idn) / mean, in %, from the magnitudes of both currents."""
    up, down = abs(float(up)), abs(float(down))
    if not (np.isfinite(up) and np.isfinite(down)) or up + down == 0:
        raise MeasureError("up and down currents must be finite and not both zero")
    return (up - down) / ((up + down) / 2) * 100


def fundamental(t, v, freq, cycles):
    """Complex peak amplitude at freq over the last whole cycles, trend removed."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value differ in shape or are too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) < 0):
        raise MeasureError("the trace is not finite or its time runs backwards")
    if freq <= 0 or cycles < 1:
        raise MeasureError("frequency and cycle count must be positive")
    span = cycles / freq
    if t[-1] - t[0] < span * (1 - 1e-9):
        raise MeasureError(f"the trace lasts {t[-1] - t[0]:.3e} s, {cycles} cycles need {span:.3e} s")
    points = 2048 * cycles
    grid = t[-1] - span + np.arange(points) * span / points
    trace = np.interp(grid, t, v)

    # fit the line and the tone together, so the drift takes none of the tone
    angle = 2 * np.pi * freq * grid
    basis = np.column_stack([np.ones(points), grid - grid[0], np.cos(angle), np.sin(angle)])
    coefficients = np.linalg.lstsq(basis, trace, rcond=None)[0]
    return complex(coefficients[2], -coefficients[3])


def drift(t, v, start, period=PERIOD):
    """Mean slope of v after start, sampled once a period, in V/s."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times = np.arange(start, t[-1] + 1e-15, period)
    if times.size < 3:
        raise MeasureError("the drift needs three periods or more after its start")
    return float(np.polyfit(times - times[0], np.interp(times, t, v), 1)[0])


def zero_offset(taus, slopes):
    """Phase offset at which the drift of vi is zero, by a line through two runs."""
    if len(taus) != 2 or len(slopes) != 2:
        raise MeasureError("the offset search needs exactly two runs")
    (tau_a, tau_b), (slope_a, slope_b) = taus, slopes
    if not np.all(np.isfinite([tau_a, tau_b, slope_a, slope_b])):
        raise MeasureError("an offset or drift is not finite")
    if tau_a == tau_b or slope_a == slope_b:
        raise MeasureError("the two runs do not differ, so the drift has no slope against offset")
    return tau_a - slope_a * (tau_b - tau_a) / (slope_b - slope_a)


def cycle_area(t, v, start, period=PERIOD):
    """Mean integral of v over whole periods from start, in V s per period."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value differ in shape or are too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) < 0):
        raise MeasureError("the trace is not finite or its time runs backwards")
    if period <= 0 or not t[0] <= start < t[-1]:
        raise MeasureError(f"the area needs a positive period and a start inside the trace, got {start:.3e} s")
    cycles = int(np.floor((t[-1] - start) / period + 1e-9))
    if cycles < 1:
        raise MeasureError("the trace holds no whole period after the start")
    stop = start + cycles * period
    inside = (t > start) & (t < stop)
    grid = np.concatenate([[start], t[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, t, v), grid) / cycles)


def slope_between(taus, values):
    """Change of a figure over the change of phase offset between two runs."""
    if len(taus) != 2 or len(values) != 2:
        raise MeasureError("a slope needs exactly two runs")
    (tau_a, tau_b), (value_a, value_b) = taus, values
    if not np.all(np.isfinite([tau_a, tau_b, value_a, value_b])):
        raise MeasureError("an offset or value is not finite")
    if tau_a == tau_b:
        raise MeasureError("the two runs share one offset")
    return (value_b - value_a) / (tau_b - tau_a)


def sideband_dbc(kvp, vp_ripple, kvi, vi_ripple, fm=FREF):
    """FM sideband of the tuning ripple, in dBc.

    kv in Hz/V and ripple as complex peak amplitudes at fm; both paths add as
    phasors, and a sideband of narrow-band FM is beta / 2."""
    deviation = abs(kvp * vp_ripple + kvi * vi_ripple)
    if not np.isfinite(deviation) or fm <= 0:
        raise MeasureError("gains and ripple must be finite")
    if deviation == 0:
        raise MeasureError("the tuning ripple is exactly zero")
    return float(20 * np.log10(deviation / fm / 2))


def window_frequency(t, v, start, stop):
    """Mean frequency of rising zero crossings between start and stop."""
    found = edges(t, v, 0.0, "rise")
    return frequency(found[(found >= start) & (found <= stop)])


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
# Every deck ties vss to node 0. Supplies returned through a 0 V source from a
# vss island carried only the residue of cancelling currents in that source,
# whose convergence test then stopped VCO runs within the first 20 fs.

def supplies(corner):
    loads = "\n".join(f"rload_{name} {name} 0 5k" for name in SPARE_OUTPUTS)
    return f"""
vdd vdds 0 {corner.vdd}
rdd vdds vdd 0.1
vcc vccs 0 {corner.vcc}
rcc vccs vcc 0.1
xbias vcc vcc vbg vref ivco idiv1 idiv2 idiv3 idiv4 icml iout icp_p icp_i ictl ihold vcc vdd 0 bias
{loads}
"""


def pumps(scale):
    return (f"xcpp up upb dn dnb en icp_p vp vdd 0 cp_prop up_scale={scale:.6g}\n"
            f"xcpi up upb dn dnb en hold precharge vref icp_i ihold vi vdd 0 cp_int up_scale={scale:.6g}")


def currents_deck(corner, name, scale=1.0):
    """Both pumps with their outputs held by sources, vi swept, up then down."""
    vdd = corner.vdd
    return supplies(corner) + f"""
rload_ivco ivco 0 5k
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
ven en 0 {vdd}
vhold hold 0 0
vpre precharge 0 0
vvp vp 0 {VP_MID}
vvi vi 0 {VI_MID}
{pumps(scale)}
.control
alter vup dc={vdd}
alter vupb dc=0
dc vvi {VI_LOW - 0.05} {VI_HIGH + 0.05} 0.01
wrdata {name}_up.txt i(vvi) i(vvp)
alter vup dc=0
alter vupb dc={vdd}
alter vdn dc={vdd}
alter vdnb dc=0
dc vvi {VI_LOW - 0.05} {VI_HIGH + 0.05} 0.01
wrdata {name}_down.txt i(vvi) i(vvp)
.endc
"""


def lock_deck(corner, name, tau, vi=VI_MID, scale=1.0):
    """PFD, both pumps and the filter at 320 MHz with fb offset by tau.

    The VCO cell sits off (en = 0) on vp and vi so that its varactors load them."""
    vdd = corner.vdd
    stop = (LOCK_CYCLES + 0.5) * PERIOD
    width = PERIOD / 2 - EDGE
    return supplies(corner) + f"""
vref_in refs 0 pulse(0 {vdd} 1n {EDGE} {EDGE} {width} {PERIOD})
rref_in refs ref 50
vfb_in fbs 0 pulse(0 {vdd} {1e-9 + tau} {EDGE} {EDGE} {width} {PERIOD})
rfb_in fbs fb 50
ven en 0 {vdd}
vhold hold 0 0
vpre precharge 0 0
xpfd ref fb en up upb dn dnb vdd 0 pfd
{pumps(scale)}
xflt vp vref vi 0 filter
xvco vp vi 0 0 0 0 0 0 0 ivco coil_p coil_n coil_ct odp odn obp obn vcc 0 vco
xcoil coil_p coil_n coil_ct 0 coil
.ic v(vi)={vi}
.control
tran {LOCK_STEP / 2} {stop} 0 {LOCK_STEP}
wrdata {name}.txt v(vp) v(vi) v(up) v(dn) v(vref)
.endc
"""


def vco_deck(corner, name, code, segments, stop):
    """VCO with coil from the bias cell, vi and vp stepped through segments."""
    vdd, vcc = corner.vdd, corner.vcc

    def steps(index):
        if len(segments) == 1:
            return str(segments[0][index])
        points = [f"0 {segments[0][index]}"]
        for (start, _, *levels), (_, _, *before) in zip(segments[1:], segments):
            points.append(f"{start} {before[index - 2]}")
            points.append(f"{start + EDGE} {levels[index - 2]}")
        return "pwl(" + " ".join(points) + ")"

    bits = "\n".join(f"vb{k} b{k}s 0 {vdd if code >> k & 1 else 0}\nrb{k} b{k}s b{k} 100" for k in range(5))
    return supplies(corner) + f"""
rload_icp_p icp_p 0 5k
rload_icp_i icp_i 0 5k
rload_ihold ihold 0 5k
vvi vis 0 {steps(2)}
rvi vis vi 1k
vvp vps 0 {steps(3)}
rvp vps vp 1k
ven ens 0 {vcc}
ren ens en 100
vstart starts 0 pwl(0 0 0.2n 0 0.23n {vdd})
rstart starts start 100
{bits}
xvco vp vi b0 b1 b2 b3 b4 en start ivco coil_p coil_n coil_ct odp odn obp obn vcc 0 vco
xcoil coil_p coil_n coil_ct 0 coil
cdp odp 0 20f
cdn odn 0 20f
cbp obp 0 20f
cbn obn 0 20f
.control
tran {VCO_STEP} {stop} 0 {VCO_STEP}
wrdata {name}.txt v(coil_p)-v(coil_n)
.endc
"""


def simulate(corner, name, body, count):
    run(corner, name, deck(corner, f"pump bench {name}", body))
    return columns(corner.folder / f"{name}.txt", count)


def parallel(jobs):
    with ThreadPoolExecutor(2) as pool:
        return list(pool.map(lambda job: job(), jobs))


# ------------------------------------------------------------------------------
# Bench steps
# ------------------------------------------------------------------------------

def pump_currents(corner, name="currents", scale=1.0):
    run(corner, name, deck(corner, f"pump bench {name}", currents_deck(corner, name, scale)))
    up_v, up_i, up_p = columns(corner.folder / f"{name}_up.txt", 2)
    down_v, down_i, down_p = columns(corner.folder / f"{name}_down.txt", 2)
    up, down = up_i, -down_i
    return {
        "ii_up":  current_at(up_v, up, VI_MID),
        "ii_dn":  current_at(down_v, down, VI_MID),
        "ip_up":  current_at(up_v, up_p, VI_MID),
        "ip_dn":  -current_at(down_v, down_p, VI_MID),
        "droop_up": droop_pct(up_v, up),
        "droop_dn": droop_pct(down_v, down),
    }


def lock_run(corner, name, tau, vi=VI_MID, scale=1.0):
    """One lock deck: traces, the drift of vi and the area of vp above vref a cycle."""
    t, vp, vi_trace, up, down, vref = simulate(corner, name, lock_deck(corner, name, tau, vi, scale), 5)
    for label, trace in (("up", up), ("dn", down)):
        if edges(t, trace, corner.vdd / 2, "rise").size < LOCK_CYCLES - 2:
            raise MeasureError(f"{name}: the PFD gave too few {label} pulses")
    start = t[-1] - SETTLED * PERIOD
    return {"t": t, "vp": vp, "vi": vi_trace,
            "drift": drift(t, vi_trace, start),
            "area": cycle_area(t, vp - vref, start)}


def run_name(prefix, tau, label=""):
    return f"{prefix}{label}_{tau * 1e15:+.0f}fs"


def lock_pair(corner, vi=VI_MID, scale=1.0, prefix="lock", label=""):
    """The two lock decks of the offset search, run side by side."""
    return parallel([lambda tau=tau: lock_run(corner, run_name(prefix, tau, label), tau, vi, scale)
                     for tau in SEARCH_TAUS])


def offset_of(runs):
    return zero_offset(SEARCH_TAUS, [found["drift"] for found in runs])


def area_of(runs):
    return slope_between(SEARCH_TAUS, [found["area"] for found in runs])


# ------------------------------------------------------------------------------
# Figures for the loop bench
# ------------------------------------------------------------------------------

def lock_point(corner, vi, folder_prefix="lock"):
    """Lock point of PFD, pumps and filter at integral voltage vi, in seconds.

    The fb-minus-ref offset at which vi does not drift, with no added
    mismatch, from two lock decks named after folder_prefix in corner.folder."""
    return offset_of(lock_pair(corner, vi, 1.0, folder_prefix))


def vp_area_per_ps(corner, vi, folder_prefix="area"):
    """Area of vp above vref a cycle per phase offset, in V s per s.

    The figure equals mV ns per ps. In periodic steady state the area of one
    cycle is the whole area of one cycle's correction, tails included."""
    return area_of(lock_pair(corner, vi, 1.0, folder_prefix))


def band_frequency(corner, code):
    segments = ((0.0, BAND_STOP, VI_MID, VP_MID),)
    t, tank = simulate(corner, f"band_{code:02d}", vco_deck(corner, f"band_{code:02d}", code, segments, BAND_STOP), 1)
    return window_frequency(t, tank, BAND_STOP - BAND_WINDOW, BAND_STOP)


def gains(corner, code):
    stop = GAIN_SEGMENTS[-1][1]
    t, tank = simulate(corner, "gains", vco_deck(corner, "gains", code, GAIN_SEGMENTS, stop), 1)
    found = [window_frequency(t, tank, end - GAIN_WINDOW, end) for _, end, _, _ in GAIN_SEGMENTS]
    kvi = (found[1] - found[0]) / (GAIN_SEGMENTS[1][2] - GAIN_SEGMENTS[0][2])
    kvp = (found[2] - found[3]) / (GAIN_SEGMENTS[2][3] - GAIN_SEGMENTS[3][3])
    centre = (found[0] + found[1]) / 2
    return kvp, kvi, centre


def nearest_code(codes, found, target=TARGET):
    """Band code that brings target nearest mid-range, from two bands on a line."""
    (code_a, code_b), (f_a, f_b) = codes, found
    if code_a == code_b or f_a == f_b:
        raise MeasureError("the two band runs do not differ")
    code = code_a + (target - f_a) * (code_b - code_a) / (f_b - f_a)
    return int(min(31, max(0, round(code))))


def applied_pct(nominal, scaled, label):
    """Mismatch change that a scaled pump shows; a scale that does nothing fails."""
    change = scaled - nominal
    low, high = APPLIED_PCT
    if not low <= abs(change) <= high:
        raise MeasureError(f"{label}: up_scale moved the mismatch by {change:+.3f} %, "
                           f"outside {low} to {high} %")
    return change


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

CELLS = {"bias", "pfd", "cp_prop", "cp_int", "filter", "vco"}


def mismatch_sample(corner):
    """The DC match alone, which is all that a mismatch sample's row reads."""
    found = pump_currents(corner)
    print(f"ii_up_ua = {found['ii_up'] * 1e6:.2f}")
    print(f"ii_dn_ua = {found['ii_dn'] * 1e6:.2f}")
    print(f"mismatch_pct = {mismatch_pct(found['ii_up'], found['ii_dn']):.3f}")


def main():
    began = time.time()
    corner = Corner()
    corner.folder.mkdir(parents=True, exist_ok=True)
    missing = CELLS - cells_in(corner.netlist)
    if missing:
        raise BenchError("the netlist lacks " + ", ".join(sorted(missing)))

    # signoff sets SIGNOFF_SEED only in a mismatch sample
    if corner.seed:
        mismatch_sample(corner)
        print(f"wall_s = {time.time() - began:.0f}")
        return

    # currents, without and with the mismatch set inside the pumps
    labels = list(SCALES)
    currents = dict(zip(labels, parallel([lambda label=label: pump_currents(corner, f"currents{label}", SCALES[label])
                                          for label in labels])))
    found = currents[""]
    ip = (found["ip_up"] + found["ip_dn"]) / 2
    ii = (found["ii_up"] + found["ii_dn"]) / 2
    integral = {label: mismatch_pct(c["ii_up"], c["ii_dn"]) for label, c in currents.items()}
    proportional = {label: mismatch_pct(c["ip_up"], c["ip_dn"]) for label, c in currents.items()}
    print(f"ip_ua = {ip * 1e6:.2f}")
    print(f"ii_ua = {ii * 1e6:.2f}")
    print(f"ii_up_ua = {found['ii_up'] * 1e6:.2f}")
    print(f"ii_dn_ua = {found['ii_dn'] * 1e6:.2f}")
    print(f"droop_up_pct = {found['droop_up']:.3f}")
    print(f"droop_dn_pct = {found['droop_dn']:.3f}")
    print(f"droop_pct = {worst([found['droop_up'], found['droop_dn']]):.3f}")
    print(f"mismatch_pct = {integral['']:.3f}")
    print(f"prop_mismatch_pct = {proportional['']:.3f}")
    for label in labels[1:]:
        applied_pct(integral[""], integral[label], f"cp_int{label}")
        applied_pct(proportional[""], proportional[label], f"cp_prop{label}")
        print(f"mismatch{label}_pct = {integral[label]:.3f}")
        print(f"prop_mismatch{label}_pct = {proportional[label]:.3f}")
    sys.stdout.flush()

    # offset search at each mismatch, and band choice
    jobs = [lambda label=label, tau=tau: lock_run(corner, run_name("lock", tau, label), tau, VI_MID, SCALES[label])
            for label in labels for tau in SEARCH_TAUS]
    jobs += [lambda code=code: band_frequency(corner, code) for code in SEARCH_CODES]
    results = parallel(jobs)
    runs = {label: results[2 * k:2 * k + 2] for k, label in enumerate(labels)}
    offsets = {label: offset_of(runs[label]) for label in labels}
    area = area_of(runs[""])
    bands = results[2 * len(labels):]
    code = nearest_code(SEARCH_CODES, bands)
    for search_code, band in zip(SEARCH_CODES, bands):
        print(f"band_{search_code:02d}_ghz = {band / 1e9:.4f}")
    print(f"static_offset_ps = {offsets[''] * 1e12:.3f}")
    print(f"static_offset_up3_ps = {offsets['_up3'] * 1e12:.3f}")
    print(f"static_offset_dn3_ps = {offsets['_dn3'] * 1e12:.3f}")
    print(f"static_offset_worst_ps = {worst(offsets.values()) * 1e12:.3f}")
    print(f"vp_area_mvns_per_ps = {area:.4f}")
    sys.stdout.flush()

    # spur at the lock point with +3 %, and the VCO gains
    tau = offsets["_up3"]
    spur_run, (kvp, kvi, centre) = parallel([
        lambda: lock_run(corner, run_name("lock", tau, "_up3"), tau, VI_MID, SCALES["_up3"]),
        lambda: gains(corner, code)])
    if not (0 < kvp < 5e9 and 0 < kvi < 5e9):
        raise MeasureError(f"VCO gains out of reason: Kvp {kvp / 1e6:.1f}, Kvi {kvi / 1e6:.1f} MHz/V")
    slopes = [found["drift"] for found in runs["_up3"]]
    residual = spur_run["drift"] / (slopes[1] - slopes[0]) * (SEARCH_TAUS[1] - SEARCH_TAUS[0])
    t = spur_run["t"]
    vp_ripple = fundamental(t, spur_run["vp"], FREF, SETTLED)
    vi_ripple = fundamental(t, spur_run["vi"], FREF, SETTLED)
    print(f"lock_residual_ps = {residual * 1e12:.3f}")
    print(f"vp_ripple_uv = {abs(vp_ripple) * 1e6:.2f}")
    print(f"vi_ripple_uv = {abs(vi_ripple) * 1e6:.3f}")
    print(f"vco_band = {code}")
    print(f"vco_ghz = {centre / 1e9:.4f}")
    print(f"kvp_mhz_per_v = {kvp / 1e6:.1f}")
    print(f"kvi_mhz_per_v = {kvi / 1e6:.1f}")
    print(f"spur_dbc = {sideband_dbc(kvp, vp_ripple, kvi, vi_ripple):.2f}")
    print(f"wall_s = {time.time() - began:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, SimulationError) as error:
        print(f"Error: {error}")
        sys.exit(1)
