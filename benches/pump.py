# ------------------------------------------------------------------------------
# pump.py    pump currents, mismatch and reference spur at lock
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

# The spur is taken with +3 % added to the up current of both pumps, by bench
# sources switched by the PFD's up output. The product circuit is not changed.
MISMATCH = 0.03

LOCK_STEP    = 5e-12        # largest step; the edges get their own
LOCK_CYCLES  = 16
SETTLED      = 8
SEARCH_TAUS  = (0.0, -10e-12)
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

def supplies(corner):
    loads = "\n".join(f"rload_{name} {name} vss 5k" for name in SPARE_OUTPUTS)
    return f"""
vdd vdds vss {corner.vdd}
rdd vdds vdd 0.1
vcc vccs vss {corner.vcc}
rcc vccs vcc 0.1
vss vss 0 0
xbias vcc vcc vbg vref ivco idiv1 idiv2 idiv3 idiv4 icml iout icp_p icp_i ictl ihold vcc vdd vss bias
{loads}
"""


def currents_deck(corner):
    """Both pumps with their outputs held by sources, vi swept, up then down."""
    vdd = corner.vdd
    return supplies(corner) + f"""
rload_ivco ivco vss 5k
vup up vss 0
vupb upb vss {vdd}
vdn dn vss 0
vdnb dnb vss {vdd}
ven en vss {vdd}
vhold hold vss 0
vpre precharge vss 0
vvp vp vss {VP_MID}
vvi vi vss {VI_MID}
xcpp up upb dn dnb en icp_p vp vdd vss cp_prop
xcpi up upb dn dnb en hold precharge vref icp_i ihold vi vdd vss cp_int
.control
alter vup dc={vdd}
alter vupb dc=0
dc vvi {VI_LOW - 0.05} {VI_HIGH + 0.05} 0.01
wrdata currents_up.txt i(vvi) i(vvp)
alter vup dc=0
alter vupb dc={vdd}
alter vdn dc={vdd}
alter vdnb dc=0
dc vvi {VI_LOW - 0.05} {VI_HIGH + 0.05} 0.01
wrdata currents_down.txt i(vvi) i(vvp)
.endc
"""


def lock_deck(corner, name, tau, ip, ii, vi=VI_MID):
    """PFD, both pumps and the filter at 320 MHz with fb offset by tau.

    The VCO cell sits off (en = 0) on vp and vi so that its varactors load them."""
    vdd = corner.vdd
    stop = (LOCK_CYCLES + 0.5) * PERIOD
    width = PERIOD / 2 - EDGE
    return supplies(corner) + f"""
vref_in refs vss pulse(0 {vdd} 1n {EDGE} {EDGE} {width} {PERIOD})
rref_in refs ref 50
vfb_in fbs vss pulse(0 {vdd} {1e-9 + tau} {EDGE} {EDGE} {width} {PERIOD})
rfb_in fbs fb 50
ven en vss {vdd}
vhold hold vss 0
vpre precharge vss 0
xpfd ref fb en up upb dn dnb vdd vss pfd
xcpp up upb dn dnb en icp_p vp vdd vss cp_prop
xcpi up upb dn dnb en hold precharge vref icp_i ihold vi vdd vss cp_int
xflt vp vref vi vss filter
bmis_p vss vp i={MISMATCH * ip}*max(0, min(1, v(up)/{vdd}))
bmis_i vss vi i={MISMATCH * ii}*max(0, min(1, v(up)/{vdd}))
xvco vp vi vss vss vss vss vss vss vss ivco coil_p coil_n coil_ct odp odn obp obn vcc vss vco
xcoil coil_p coil_n coil_ct vss coil
.ic v(vi)={vi}
.control
tran {LOCK_STEP / 2} {stop} 0 {LOCK_STEP}
wrdata {name}.txt v(vp) v(vi) v(up) v(dn)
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

    bits = "\n".join(f"vb{k} b{k}s vss {vdd if code >> k & 1 else 0}\nrb{k} b{k}s b{k} 100" for k in range(5))
    return supplies(corner) + f"""
rload_icp_p icp_p vss 5k
rload_icp_i icp_i vss 5k
vvi vis vss {steps(2)}
rvi vis vi 1k
vvp vps vss {steps(3)}
rvp vps vp 1k
ven ens vss {vcc}
ren ens en 100
vstart starts vss pwl(0 0 0.2n 0 0.23n {vdd})
rstart starts start 100
{bits}
xvco vp vi b0 b1 b2 b3 b4 en start ivco coil_p coil_n coil_ct odp odn obp obn vcc vss vco
xcoil coil_p coil_n coil_ct vss coil
cdp odp vss 20f
cdn odn vss 20f
cbp obp vss 20f
cbn obn vss 20f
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

def pump_currents(corner):
    run(corner, "currents", deck(corner, "pump bench currents", currents_deck(corner)))
    up_v, up_i, up_p = columns(corner.folder / "currents_up.txt", 2)
    down_v, down_i, down_p = columns(corner.folder / "currents_down.txt", 2)
    up, down = up_i, -down_i
    return {
        "ii_up":  current_at(up_v, up, VI_MID),
        "ii_dn":  current_at(down_v, down, VI_MID),
        "ip_up":  current_at(up_v, up_p, VI_MID),
        "ip_dn":  -current_at(down_v, down_p, VI_MID),
        "droop_up": droop_pct(up_v, up),
        "droop_dn": droop_pct(down_v, down),
    }


def lock_run(corner, tau, ip, ii, vi=VI_MID, prefix="lock"):
    name = f"{prefix}_{tau * 1e15:+.0f}fs"
    t, vp, vi, up, down = simulate(corner, name, lock_deck(corner, name, tau, ip, ii, vi), 4)
    if edges(t, up, corner.vdd / 2, "rise").size < LOCK_CYCLES - 2:
        raise MeasureError(f"{name}: the PFD gave too few up pulses")
    start = t[-1] - SETTLED * PERIOD
    return t, vp, vi, drift(t, vi, start)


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


def lock_point(corner, vi, folder_prefix="lock"):
    """Offset of fb after ref at which vi holds still, with no added mismatch."""
    runs = parallel([lambda tau=tau: lock_run(corner, tau, 0.0, 0.0, vi, folder_prefix) for tau in SEARCH_TAUS])
    return zero_offset(SEARCH_TAUS, [run[3] for run in runs])


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    began = time.time()
    corner = Corner()
    corner.folder.mkdir(parents=True, exist_ok=True)
    missing = {"bias", "pfd", "cp_prop", "cp_int", "filter", "vco"} - cells_in(corner.netlist)
    if missing:
        raise BenchError("the netlist lacks " + ", ".join(sorted(missing)))

    # currents
    found = pump_currents(corner)
    ip = (found["ip_up"] + found["ip_dn"]) / 2
    ii = (found["ii_up"] + found["ii_dn"]) / 2
    print(f"ip_ua = {ip * 1e6:.2f}")
    print(f"ii_ua = {ii * 1e6:.2f}")
    print(f"ii_up_ua = {found['ii_up'] * 1e6:.2f}")
    print(f"ii_dn_ua = {found['ii_dn'] * 1e6:.2f}")
    print(f"droop_up_pct = {found['droop_up']:.3f}")
    print(f"droop_dn_pct = {found['droop_dn']:.3f}")
    print(f"droop_pct = {worst([found['droop_up'], found['droop_dn']]):.3f}")
    print(f"mismatch_pct = {mismatch_pct(found['ii_up'], found['ii_dn']):.3f}")
    print(f"prop_mismatch_pct = {mismatch_pct(found['ip_up'], found['ip_dn']):.3f}")
    sys.stdout.flush()

    # offset search and band choice
    jobs = [lambda tau=tau: lock_run(corner, tau, ip, ii) for tau in SEARCH_TAUS]
    jobs += [lambda code=code: band_frequency(corner, code) for code in SEARCH_CODES]
    results = parallel(jobs)
    slopes = [result[3] for result in results[:2]]
    tau = zero_offset(SEARCH_TAUS, slopes)
    code = nearest_code(SEARCH_CODES, results[2:])
    for search_code, band in zip(SEARCH_CODES, results[2:]):
        print(f"band_{search_code:02d}_ghz = {band / 1e9:.4f}")

    # lock and gains
    (t, vp, vi, slope), (kvp, kvi, centre) = parallel([lambda: lock_run(corner, tau, ip, ii),
                                                       lambda: gains(corner, code)])
    if not (0 < kvp < 5e9 and 0 < kvi < 5e9):
        raise MeasureError(f"VCO gains out of reason: Kvp {kvp / 1e6:.1f}, Kvi {kvi / 1e6:.1f} MHz/V")
    residual = slope / (slopes[1] - slopes[0]) * (SEARCH_TAUS[1] - SEARCH_TAUS[0])
    vp_ripple = fundamental(t, vp, FREF, SETTLED)
    vi_ripple = fundamental(t, vi, FREF, SETTLED)
    print(f"static_offset_ps = {tau * 1e12:.3f}")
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
