# ------------------------------------------------------------------------------
# blocks.py    block measurements that feed the loop model
# ------------------------------------------------------------------------------

import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import arbiter, flag, pump, spice
from benches.measure import MeasureError, edges, frequency
from model.zloop import Params

T_REF     = 1 / 320e6
EDGE      = 30e-12
PATH_STEP = 5e-12                  # largest step of the lock decks, as in the pump bench
CYCLES    = 14
SETTLED   = 6
SPREAD    = 10e-12                 # the two lock decks lie this far apart in fb offset
CML_HIGH  = 0.05                   # fb stimulus: a 0.4 V CML swing just below vcc
CML_LOW   = 0.45
BANDS     = (0, 1, 2, 4, 8, 16, 31)
VI_SWEEP  = (0.0, 1.2, 0.02)


# ------------------------------------------------------------------------------
# Measurement helpers
# ------------------------------------------------------------------------------

def ran_at(log, temperature):
    """Fails unless ngspice ran the deck at the temperature asked for; a later .temp
    card than the header's is what sets it."""
    found = re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)
    if not found or any(abs(float(value) - temperature) > 1e-6 for value in found):
        raise MeasureError(f"the deck ran at {found or 'no stated'} C, not {temperature} C")


def paired_offsets(reference, feedback, start):
    """fb minus ref_pfd for every reference edge after start, each paired with its nearest fb edge."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    reference = reference[reference > start]
    if reference.size < 2 or feedback.size < 2:
        raise MeasureError("too few edges to pair")
    nearest = np.array([feedback[np.argmin(np.abs(feedback - edge))] for edge in reference])
    offsets = nearest - reference
    if np.any(np.abs(offsets) > T_REF / 4):
        raise MeasureError("an fb edge lies more than a quarter period from its reference edge")
    return offsets


def overlap_width(t, up, down, level, start):
    """Median time per comparison during which up and dn are both above level, after start."""
    up_rise, up_fall = edges(t, up, level, "rise"), edges(t, up, level, "fall")
    down_rise, down_fall = edges(t, down, level, "rise"), edges(t, down, level, "fall")
    widths = []
    for rise in up_rise[up_rise > start]:
        other = down_rise[np.abs(down_rise - rise) < T_REF / 4]
        if other.size == 0:
            continue
        later = max(rise, other[0])
        ends = [falls[falls > later] for falls in (up_fall, down_fall)]
        if all(end.size for end in ends):
            widths.append(min(ends[0][0], ends[1][0]) - later)
    if len(widths) < 2:
        raise MeasureError("up and dn never overlap after the start")
    return float(np.median(widths))


def exponential_fit(t, v, starts, after, before):
    """Decay time of v over after..before of each cycle in starts, and its level at after.

    The cycles come from a periodic steady state, so the level the tail tends
    to is the same in each and is fitted along with it."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    taus, levels = [], []
    for start in starts:
        grid = start + np.linspace(after, before, 40)
        # 50 ps averages take out the VCO's ripple at twice its frequency
        level = np.array([np.mean(np.interp(point + np.linspace(-25e-12, 25e-12, 11), t, v)) for point in grid])
        best = None
        for tau in np.geomspace(0.3e-9, 30e-9, 300):
            basis = np.column_stack([np.exp(-(grid - grid[0]) / tau), np.ones_like(grid)])
            coefficients = np.linalg.lstsq(basis, level, rcond=None)[0]
            miss = float(np.sum((basis @ coefficients - level) ** 2))
            if best is None or miss < best[0]:
                best = (miss, tau, coefficients[0])
        taus.append(best[1])
        levels.append(best[2])
    if not taus:
        raise MeasureError("no cycle to fit a decay on")
    return float(np.median(taus)), float(np.median(levels))


def impulse_time(area, tau, level, after, period=T_REF):
    """Time after the edge of the impulse whose periodic train, of the given area and
    decay, reaches level at after."""
    if area <= 0 or level <= 0 or tau <= 0:
        raise MeasureError("the proportional pulse has no positive area or level")
    return float(after + tau * np.log(level * tau * (1 - np.exp(-period / tau)) / area))


# ------------------------------------------------------------------------------
# PFD, pumps and filter behind the loop's own edge paths
# ------------------------------------------------------------------------------
# The reference reaches the PFD through the restart cell's replica path and fb
# through cml2cmos, with the arbiter on up and dn, the fb divider-by-4 and
# vi_mon as loads, as in the synthesizer. With ideal sources on the PFD inputs,
# as in the pump bench, the lock point at ss_125 came several picoseconds from
# where the whole loop settles.

PATH_PROBES = ["v(ref_pfd)", "v(fb)", "v(vp)", "v(vi)", "v(vref)", "v(up)", "v(dn)"]


def path_deck(corner, name, delay, vi, stop, scale=1.0):
    vdd, vcc = corner.vdd, corner.vcc
    width = T_REF / 2 - EDGE
    trim = "\n".join(f"vt{k} t{k} 0 {vdd if (16 >> k) & 1 else 0}" for k in range(5))
    high, low = vcc - CML_HIGH, vcc - CML_LOW

    # icml and ictl feed cml2cmos and vi_mon here, so their dummy loads go
    supplies = "\n".join(line for line in pump.supplies(corner).splitlines()
                         if line not in ("rload_icml icml 0 5k", "rload_ictl ictl 0 5k"))
    return supplies + f"""
vref_in refs 0 pulse(0 {vdd} 1n {EDGE} {EDGE} {width} {T_REF})
rref_in refs ref 50
vreq reqs 0 pwl(0 0 0.1n 0 0.15n {vdd})
rreq reqs req 1k
{trim}
vfbp fbps 0 pulse({low} {high} {1e-9 + delay} {EDGE} {EDGE} {width} {T_REF})
vfbn fbns 0 pulse({high} {low} {1e-9 + delay} {EDGE} {EDGE} {width} {T_REF})
rfbp fbps in_p 50
rfbn fbns in_n 50
ven en 0 {vdd}
vhold hold 0 0
vpre precharge 0 0
xrst ref req t0 t1 t2 t3 t4 up dn start div_rst pfd_en early ref_pfd vdd vdd 0 restart
xcml in_p in_n fb icml vcc vdd 0 cml2cmos
xfbq fb div_rst fbclk vdd 0 tspc_div4
xpfd ref_pfd fb pfd_en up upb dn dnb vdd 0 pfd
{pump.pumps(scale)}
xflt vp vref vi 0 filter
xmon vi vref en low high ictl vdd 0 vi_mon
* VCO off, so that its varactors load vp and vi
xvco vp vi 0 0 0 0 0 0 0 ivco coil_p coil_n coil_ct odp odn obp obn vcc 0 vco
xcoil coil_p coil_n coil_ct 0 coil
.ic v(vi)={vi}
.control
save {" ".join(PATH_PROBES)}
tran {PATH_STEP / 2} {stop} 0 {PATH_STEP}
wrdata {name}.txt {" ".join(PATH_PROBES)}
.endc
"""


def path_run(corner, name, delay, vi, cycles=CYCLES, scale=1.0):
    stop = 1e-9 + (cycles + 0.5) * T_REF
    body = path_deck(corner, name, delay, vi, stop, scale)
    spice.run(corner, name, spice.deck(corner, f"model path lock {name}", body))
    t, ref, fb, vp, vi_trace, vref, up, down = spice.columns(corner.folder / f"{name}.txt", len(PATH_PROBES))
    level = corner.vdd / 2
    for label, trace in (("up", up), ("dn", down)):
        if edges(t, trace, level).size < cycles - 2:
            raise MeasureError(f"{name}: the PFD gave too few {label} pulses")
    reference = edges(t, ref, level)
    start = t[-1] - min(SETTLED, cycles - 4) * T_REF
    offsets = paired_offsets(reference, edges(t, fb, level), start - T_REF / 2)
    return {"t": t, "vp": vp - vref, "vp_node": vp, "vi": vi_trace,
            "reference": reference[reference > start - T_REF / 2], "delay": delay,
            "tau": float(np.median(offsets)), "spread": float(np.ptp(offsets)),
            "drift": pump.drift(t, vi_trace, start), "area": pump.cycle_area(t, vp - vref, start),
            "trst": overlap_width(t, up, down, level, start), "vref": float(np.mean(vref[t > start]))}


def path_delay(corner, vi, name="path_delay"):
    """fb source delay that puts fb on ref_pfd, from a short deck with the fb source undelayed."""
    found = path_run(corner, name, 0.0, vi, cycles=6)
    return -found["tau"]


def lock_point(corner, vi, scale=1.0, prefix="path", centre=None, workers=2):
    """Lock figures at vi, the lock point being fb minus ref_pfd at the PFD inputs where vi
    does not drift. The loop, pump and model benches all take it from here.

    centre, the fb source delay that puts fb on ref_pfd, is measured first unless given."""
    if centre is None:
        centre = path_delay(corner, vi, f"{prefix}_delay")
    with ThreadPoolExecutor(workers) as pool:
        runs = list(pool.map(lambda k: path_run(corner, f"{prefix}_{k}", centre + k * SPREAD, vi, scale=scale),
                             range(2)))
    return lock_figures(runs)


TAIL = (1.2e-9, T_REF - 0.2e-9)     # part of each cycle after the pump pulses


def proportional_pulse(later, earlier):
    """Decay time and impulse time of the extra vp that the later fb offset brings."""
    t = later["t"]
    difference = later["vp"] - np.interp(t, earlier["t"], earlier["vp"])
    tau, level = exponential_fit(t, difference, later["reference"][:-1], *TAIL)
    area = later["area"] - earlier["area"]
    return tau, impulse_time(area, tau, level, TAIL[0])


def lock_figures(runs):
    """Lock point, integral slope and proportional figures from two lock decks."""
    taus = [found["tau"] for found in runs]
    drifts = [found["drift"] for found in runs]
    lock = pump.zero_offset(taus, drifts)
    slope = pump.slope_between(taus, [found["area"] for found in runs])
    delays = [found["delay"] for found in runs]
    later, earlier = (runs[1], runs[0]) if taus[1] > taus[0] else (runs[0], runs[1])
    tau, delay = proportional_pulse(later, earlier)
    return {"lock": lock, "lock_delay": delays[0] + pump.slope_between(taus, delays) * (lock - taus[0]),
            "vp_area": slope, "vp_area_lock": runs[0]["area"] + slope * (lock - taus[0]),
            "integral_slope": pump.slope_between(taus, drifts),
            "trst": float(np.mean([found["trst"] for found in runs])), "tau_p": tau, "pump_delay": delay,
            "vref": float(np.mean([found["vref"] for found in runs])),
            "spread": max(found["spread"] for found in runs)}


# ------------------------------------------------------------------------------
# Decision point of the restart arbiter
# ------------------------------------------------------------------------------
# The arbiter bench's decks: restart cell and PFD with the loop's loads, and
# the first fb edge placed either side of the offset at which the arbiter's
# two latches would be set together, until early differs at the two ends.

def arbiter_point(corner):
    """fb-minus-ref_pfd offset at the PFD inputs below which the restart arbiter sets
    early, and the half-width of the bracket that holds it."""
    placed = arbiter.placement(corner, "arbiter_")
    point, half, _ = arbiter.measure_point(corner, placed, "arbiter_")
    return point, half


# ------------------------------------------------------------------------------
# Integral pump against vi, rails included
# ------------------------------------------------------------------------------

def pump_table(corner):
    """Up and dn currents of cp_int against vi, from 0 to vdd."""
    body = pump.currents_deck(corner, "table")
    start, stop, step = VI_SWEEP
    lines = [f"dc vvi {start} {min(stop, corner.vdd)} {step}" if line.startswith("dc vvi") else line
             for line in body.splitlines()]
    spice.run(corner, "table", spice.deck(corner, "model pump table", "\n".join(lines)))
    up_v, up_i, _ = spice.columns(corner.folder / "table_up.txt", 2)
    down_v, down_i, _ = spice.columns(corner.folder / "table_down.txt", 2)
    if not np.allclose(up_v, down_v):
        raise MeasureError("the up and dn sweeps differ in vi")
    return [float(v) for v in up_v], [float(i) for i in up_i], [float(-i) for i in down_i]


# ------------------------------------------------------------------------------
# Held integral node
# ------------------------------------------------------------------------------

def held_node(corner):
    """Vi side of standby: bias core on, RF group, pumps and VCO off, hold high."""
    vdd = corner.vdd
    return f"""
vdd vdds 0 {vdd}
rdd vdds vdd 0.1
vcc vccs 0 {corner.vcc}
rcc vccs vcc 0.1
xbias vcc en_rf vbg vref ivco idiv1 idiv2 idiv3 idiv4 icml iout icp_p icp_i ictl ihold vcc vdd 0 bias
{chr(10).join(f"rload_{name} {name} 0 5k" for name in ("ivco", "idiv1", "idiv2", "idiv3", "idiv4", "icml", "iout"))}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vpre precharge 0 0
xcpp up upb dn dnb en icp_p vp vdd 0 cp_prop
xcpi up upb dn dnb en hold precharge vref icp_i ihold vi vdd 0 cp_int
xflt vp vref vi 0 filter
xmon vi vref en low high ictl vdd 0 vi_mon
* VCO off, so that its varactors load vp and vi
xvco vp vi 0 0 0 0 0 0 0 ivco coil_p coil_n coil_ct odp odn obp obn vcc 0 vco
xcoil coil_p coil_n coil_ct 0 coil
"""


def hold_leakage(corner, levels=(0.44, 0.60, 0.76), temperature=125):
    """Current into the held vi node (A) at each level, from operating points at temperature.

    The kit's corner sections carry process only, so the temperature is set
    here and the corner's process stays."""
    sweep = "\n".join(f"alter vvi dc={level}\nop\nprint i(vvi)" for level in levels)
    body = held_node(corner) + f"""
ven en 0 0
vrf en_rf 0 0
vhold hold 0 {corner.vdd}
vvi vi 0 {levels[0]}
.temp {temperature}
.control
{sweep}
.endc
"""
    log = spice.run(corner, "hold_leakage", spice.deck(corner, "model hold leakage", body))
    found = [float(value) for value in
             re.findall(r"(?m)^\s*i\(vvi\)\s*=\s*([-+0-9.eE]+)", log)]
    if len(found) != len(levels):
        raise MeasureError(f"hold leakage: {len(found)} operating points read, {len(levels)} expected")
    ran_at(log, temperature)
    # i(vvi) flows from vi into the source, so it is the current the held node would take
    return dict(zip(levels, found))


HOLD_SET, OFF, ON, RELEASE, HOLD_STOP = 2e-9, 3e-9, 20e-9, 35e-9, 45e-9


def hold_steps(corner, vi=0.60):
    """vi moved by setting hold and entering standby, and by the release after a wake."""
    vdd, vcc = corner.vdd, corner.vcc

    def pwl(low, high, rise, fall):
        return f"pwl(0 {low} {rise:.4e} {low} {rise + 50e-12:.4e} {high} {fall:.4e} {high} {fall + 50e-12:.4e} {low})"

    body = held_node(corner) + f"""
ven ens 0 {pwl(vdd, 0, OFF, ON)}
ren ens en 1k
vrf rfs 0 {pwl(vcc, 0, OFF, ON)}
rrf rfs en_rf 1k
vhold holds 0 {pwl(0, vdd, HOLD_SET, RELEASE)}
rhold holds hold 1k
.ic v(vi)={vi}
.control
save v(vi)
tran 2p {HOLD_STOP} 0 20p
wrdata hold_steps.txt v(vi)
.endc
"""
    spice.run(corner, "hold_steps", spice.deck(corner, "model hold steps", body))
    t, trace = spice.columns(corner.folder / "hold_steps.txt", 1)
    from benches.measure import window_mean
    before = window_mean(t, trace, 1.0e-9, HOLD_SET)
    held = window_mean(t, trace, RELEASE - 4e-9, RELEASE)
    after = window_mean(t, trace, RELEASE + 5e-9, HOLD_STOP)
    return held - before, after - held


# ------------------------------------------------------------------------------
# Restart latency and its drift over temperature
# ------------------------------------------------------------------------------
# Bias, VCO with coil and output buffer, divider chain, cml2cmos, fb divider,
# PFD and restart cell, released on reference edge 2 with trim 16. The first
# fb edge is read against ref_pfd of the next reference edge, so the replica
# path cancels as in the loop, and the VCO's own frequency is taken out.

LATENCY_T_MAX = 2e-12              # the whole loop deck's step
LATENCY_PROBES = ["v(ref)", "v(ref_pfd)", "v(fb)", "v(start)", "v(clk_p)", "v(clk_n)"]
RELEASE_EDGE = 2
TRIM = 16
TRIM_LOW = 0                       # second code of the trim step, at the corner's temperature
TRIM_TABLE = (0, 8, 16, 24, 31)    # codes of the trim's delay table, at the corner's temperature

# Slip 1 leaves done low through the release, as every wake after the search
# does. With done high (slip 0) the release came 5.9 ps later at tt.
LATENCY_SLIP = 1
ENDS = (-40, 125)
COUNT_TEMPERATURES = (-40, 27, 125)   # the first counted tank edge must not move between these
FLAG_STEPS = 11                    # flag decks from 0 to 50 ps, past every threshold seen


def latency_deck(corner, name, band, vi, temperature, trim=TRIM, slip=0, edges=RELEASE_EDGE + 3,
                 probes=LATENCY_PROBES, after=0.0):
    vdd, vcc = corner.vdd, corner.vcc
    rising = 1e-9 + T_REF * np.arange(edges)
    stop = max(rising[-1], rising[RELEASE_EDGE] + after) + 0.5e-9
    points = ["0 0"]
    for edge in rising:
        points += [f"{edge:.6e} 0", f"{edge + EDGE:.6e} {vdd}", f"{edge + T_REF / 2:.6e} {vdd}",
                   f"{edge + T_REF / 2 + EDGE:.6e} 0"]
    bits = "\n".join(f"vb{k} b{k} 0 {vdd if (band >> k) & 1 else 0}" for k in range(5))
    codes = "\n".join(f"vt{k} t{k} 0 {vdd if (trim >> k) & 1 else 0}" for k in range(5))
    codes += "\n" + "\n".join(f"vk{k} k{k} 0 {vdd if (slip >> k) & 1 else 0}" for k in range(5))
    return f"""
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
xbias vcc vcc vbg vref ivco idiv1 idiv2 idiv3 idiv4 icml iout icp_p icp_i ictl ihold vcc vdd 0 bias
rload_icp_p icp_p 0 5k
rload_icp_i icp_i 0 5k
rload_ictl ictl 0 5k
rload_ihold ihold 0 5k
vref_in refs 0 pwl({" ".join(points)})
rref_in refs ref 50
vreq reqs 0 pwl(0 0 0.1n 0 0.15n {vdd})
rreq reqs req 1k
{codes}
{bits}
vvp vp 0 {0.6}
vvi vi 0 {vi}
xvco vp vi b0 b1 b2 b3 b4 vcc start ivco coil_p coil_n coil_ct clk_p clk_n buf_p buf_n vcc 0 vco
xcoil coil_p coil_n coil_ct 0 coil
xout buf_p buf_n vcc iout lo_p lo_n vcc 0 outbuf
rlo lo_p lo_n 100
xdiv clk_p clk_n p0 p1 vdd vdd div_rst fb_p fb_n idiv1 idiv2 idiv3 idiv4 vcc 0 divchain
xcml fb_p fb_n fb icml vcc vdd 0 cml2cmos
xfbq fb div_rst fbclk vdd 0 tspc_div4
xslip fb div_rst k0 k1 k2 k3 k4 vdd p0 p1 done vdd 0 slip
xrst ref req t0 t1 t2 t3 t4 up dn start div_rst pfd_en early ref_pfd done vdd 0 restart
xpfd ref_pfd fb pfd_en up upb dn dnb vdd 0 pfd
.temp {temperature}
.options klu
.control
save {" ".join(probes)}
tran 1p {np.ceil(stop / LATENCY_T_MAX) * LATENCY_T_MAX:.4e} 0 {LATENCY_T_MAX}
wrdata {name}.txt {" ".join(probes)}
.endc
"""


def releasing_edge(t, ref, start, level):
    """Reference edges before the release, the last being the one that released it, and the
    release edges. Fails without a release or without a reference edge just before it."""
    reference = edges(t, ref, level)
    release = edges(t, start, level)
    if release.size == 0:
        raise MeasureError("the restart never released the VCO")
    earlier = reference[reference < release[0]]
    if earlier.size == 0 or release[0] - earlier[-1] > T_REF / 2:
        raise MeasureError("no reference edge just before the release")
    return earlier, release


def first_error(t, ref, ref_pfd, fb, start, tank, level, ratio=31):
    """fb - ref_pfd of the first comparison after the release, less ratio VCO periods against T_REF."""
    edge, release = releasing_edge(t, ref, start, level)
    # the PFD is enabled on the falling edge after the release, so it first compares edge r + 1
    compared = edges(t, ref_pfd, level)
    compared = compared[compared > edge[-1] + T_REF / 2]
    feedback = edges(t, fb, level)
    feedback = feedback[feedback > release[0]]
    if compared.size == 0 or feedback.size == 0:
        raise MeasureError("no comparison after the release")
    vco = edges(t, tank, 0.0)
    vco = vco[vco > release[0] + 1e-9]
    period = 1 / frequency(vco)
    return float(feedback[0] - compared[0] - (ratio * period - T_REF)), float(1 / period)


def restart_count(t, start, fb, tank, level):
    """Whole VCO periods from the rising start edge to the first fb edge after it, to the nearest."""
    release = edges(t, start, level)
    if release.size == 0:
        raise MeasureError("the restart never released the VCO")
    feedback = edges(t, fb, level)
    feedback = feedback[feedback > release[0]]
    if feedback.size == 0:
        raise MeasureError("no fb edge after the release")
    vco = edges(t, tank, 0.0)
    vco = vco[vco > release[0] + 1e-9]
    periods = (feedback[0] - release[0]) * frequency(vco)
    return int(round(periods))


def count_spread(counts):
    """Largest less smallest restart count over COUNT_TEMPERATURES, from counts by temperature."""
    missing = [temperature for temperature in COUNT_TEMPERATURES if temperature not in counts]
    if missing:
        raise MeasureError("no restart count at " + ", ".join(f"{value} C" for value in missing))
    found = [counts[temperature] for temperature in COUNT_TEMPERATURES]
    if any(not isinstance(value, (int, np.integer)) or value <= 0 for value in found):
        raise MeasureError(f"restart counts {found} are not whole positive periods")
    return int(max(found) - min(found))


def compared_error(t, ref_pfd, fb, pfd_en, tank, level, ratio=31):
    """fb - ref_pfd of the PFD's first comparison after pfd_en rises, as with the VCO at exactly
    ratio x f_ref, and the cycles at ratio - 1 from the first fb edge to the compared one."""
    enable = edges(t, pfd_en, level)
    feedback = edges(t, fb, level)
    if enable.size == 0 or feedback.size == 0:
        raise MeasureError("no PFD enable or no fb edge after the release")
    compared = edges(t, ref_pfd, level)
    compared = compared[compared > enable[0]]
    if compared.size == 0:
        raise MeasureError("no reference edge after the PFD enable")
    near = np.flatnonzero(np.abs(feedback - compared[0]) <= T_REF / 2)
    if near.size == 0:
        raise MeasureError("no fb edge within half a period of the first compared reference edge")
    index = int(near[np.argmin(np.abs(feedback[near] - compared[0]))])
    vco = edges(t, tank, 0.0)
    vco = vco[vco > feedback[0]]
    period = 1 / frequency(vco)

    # VCO periods from the first fb edge to the compared one, and those missing from whole cycles
    periods = int(round((feedback[index] - feedback[0]) / period))
    slips = index * ratio - periods
    offset = (ratio + periods) * (period - T_REF / ratio)
    return float(feedback[index] - compared[0] - offset), int(slips)


def slipped_latency(corner, band, vi, slip, trim):
    """Compared error after a release with the given slip and trim codes at the corner's
    temperature, and the cycles that slipped."""
    temperature = round(corner.temp)
    name = f"slipped_{label(temperature)}_k{slip}_trim{trim}"
    deck = latency_deck(corner, name, band, vi, temperature, trim, slip, RELEASE_EDGE + slip + 7,
                        LATENCY_PROBES + ["v(pfd_en)"])
    t, ref, ref_pfd, fb, start, clk_p, clk_n, pfd_en = latency_columns(
        corner, name, f"model restart with slip {slip} at {temperature} C", deck, len(LATENCY_PROBES) + 1,
        temperature)
    return compared_error(t, ref_pfd, fb, pfd_en, clk_p - clk_n, corner.vdd / 2)


def latency_columns(corner, name, title, deck, count, temperature):
    """Runs a latency deck and returns its probe columns."""
    text = spice.deck(corner, title, deck, ["circuits/divchain.spice"])
    # Newton misses this deck's operating point at the bias cell's core
    # transistor at some corners (tt at -40 C), so it retries once without KLU,
    # with 1 Gohm from every node to ground and more iterations. The shunt draws
    # about 1 nA a volt, which moves no edge of this timing figure.
    try:
        log = spice.run(corner, name, text)
    except spice.SimulationError:
        log = spice.run(corner, name, text.replace(".options klu\n", ".options rshunt=1e9 itl1=300\n"))
    ran_at(log, temperature)
    return spice.columns(corner.folder / f"{name}.txt", count)


def restart_latency(corner, band, vi, temperature, trim=TRIM, course=False):
    """First error after a release (trim 16 unless given) at one temperature, the VCO frequency
    and the whole VCO periods from start to the first fb edge.

    With course the deck runs on to COURSE_AFTER past the releasing edge, and the
    VCO's frequency course after the release (wake_course) comes fourth."""
    name = f"latency_{label(temperature)}" + ("" if trim == TRIM else f"_trim{trim}")
    deck = latency_deck(corner, name, band, vi, temperature, trim, LATENCY_SLIP,
                        after=COURSE_AFTER if course else 0.0)
    t, ref, ref_pfd, fb, start, clk_p, clk_n = latency_columns(
        corner, name, f"model restart latency at {temperature} C", deck, len(LATENCY_PROBES), temperature)

    # the first error reads the VCO's period over the short deck's span, as at every other code
    short = t <= latency_stop()
    error, found = first_error(t[short], ref[short], ref_pfd[short], fb[short], start[short],
                               clk_p[short] - clk_n[short], corner.vdd / 2)
    count = restart_count(t, start, fb, clk_p - clk_n, corner.vdd / 2)
    if not course:
        return error, found, count
    return error, found, count, wake_course(t, ref, start, clk_p - clk_n, corner.vdd / 2)


def latency_stop(edges=RELEASE_EDGE + 3):
    """End of a latency deck that does not run on."""
    return np.ceil((1e-9 + T_REF * (edges - 1) + 0.5e-9) / LATENCY_T_MAX) * LATENCY_T_MAX


def trim_step(first, second):
    """Delay of one trim code from the first errors of two latency decks, each (code, error)."""
    (code_a, error_a), (code_b, error_b) = first, second
    if code_a == code_b or not np.all(np.isfinite([error_a, error_b])):
        raise MeasureError("a trim step needs finite first errors at two different codes")
    step = (error_b - error_a) / (code_b - code_a)
    # a larger code switches more capacitance onto the release node, so it must delay the edge
    if not 0 < step < 20e-12:
        raise MeasureError(f"a trim step of {step * 1e12:.2f} ps is out of reason")
    return float(step)


# ------------------------------------------------------------------------------
# VCO frequency after a release
# ------------------------------------------------------------------------------
# The latency deck at the corner's temperature runs on past its first error
# with vi and vp on ideal sources, so its tank shows the course of a wake on a
# held vi. The varactor bias taps recover from the wake for some hundreds of
# nanoseconds, so a second deck, the VCO with its bias cell alone released from
# its start clamp, runs on until the frequency has settled; the latency deck's
# course is joined onto it where the latency deck ends. Each deck's course is
# read against its own end, because the trapezoidal tank at 2 ps runs
# about 1300 ppm slow, so no frequency is compared across decks or steps.

COURSE_AFTER   = 32e-9             # releasing edge to the end of the latency deck's course
COURSE_FROM    = 1e-9              # start edge to the first run, past the tank's build-up
COURSE_STOP    = 600e-9            # the tail deck's length
COURSE_STEP    = 2e-12             # the tail deck's largest step, as in the latency deck
COURSE_SETTLED = 1.5e-6            # largest change between the tail deck's last runs and those before
SETTLED_RUNS   = 4


def course_windows(crossings, begin, stop, count=31):
    """Centres and frequencies of consecutive runs of count tank periods from begin to stop,
    each by a least-squares line through its crossings.

    31 periods hold one whole divider cycle, so the load that the chain puts on
    the tank is the same in each run."""
    crossings = np.asarray(crossings, dtype=float)
    crossings = crossings[(crossings >= begin) & (crossings <= stop)]
    centres, found = [], []
    for first in range(0, crossings.size - count, count):
        run = crossings[first:first + count + 1]
        frequency(run)
        centres.append(float(np.mean(run)))
        found.append(float(1 / np.polyfit(np.arange(count + 1), run, 1)[0]))
    if len(centres) < 2:
        raise MeasureError(f"a course needs two runs of {count} tank periods or more")
    return np.array(centres), np.array(found)


def wake_course(t, ref, start, tank, level, after=COURSE_AFTER):
    """The latency deck's course: run centres after the releasing edge (s), the VCO's
    relative frequency offset there from its last run, and the release's delay after
    the releasing edge. Fails when the deck stops short of after."""
    earlier, release = releasing_edge(t, ref, start, level)
    releasing = earlier[-1]
    stop = releasing + after
    if t[-1] < stop:
        raise MeasureError(f"the deck ends {(t[-1] - releasing) * 1e9:.2f} ns after the releasing edge, "
                           f"short of {after * 1e9:g} ns")
    centres, found = course_windows(edges(t, tank, 0.0), release[0] + COURSE_FROM, stop)
    return list(centres - releasing), list(found / found[-1] - 1), float(release[0] - releasing)


def tail_course(t, start, tank, level, settled=COURSE_SETTLED, runs=SETTLED_RUNS):
    """The tail deck's course: run centres after the start edge (s) and the relative frequency
    offset there from the mean of the last runs, which must differ from the mean of the runs
    before them by no more than settled. The last runs make one point, at offset zero."""
    release = edges(t, start, level)
    if release.size == 0:
        raise MeasureError("the tail deck never released the VCO")
    centres, found = course_windows(edges(t, tank, 0.0), release[0] + COURSE_FROM, t[-1])
    if centres.size < 2 * runs + 1:
        raise MeasureError(f"the tail deck holds {centres.size} runs, too few to judge its end")
    steady = np.mean(found[-runs:])
    change = steady / np.mean(found[-2 * runs:-runs]) - 1
    if abs(change) > settled:
        raise MeasureError(f"the VCO has not settled {(centres[-1] - release[0]) * 1e9:.0f} ns after the release: "
                           f"its last {runs} runs differ from the {runs} before by {change * 1e6:+.2f} ppm")
    times = list(centres[:-runs] - release[0]) + [float(np.mean(centres[-runs:]) - release[0])]
    return times, list(found[:-runs] / steady - 1) + [0.0]


def joined_course(early, tail):
    """The whole course after the releasing edge from the settled frequency: the latency
    deck's (times, offsets, release delay) carried onto the tail deck's (times, offsets) at
    the latency deck's last run, and the tail beyond it."""
    times, offsets, delay = early
    tail_times = np.asarray(tail[0]) + delay
    if not (len(times) == len(offsets) >= 2 and len(tail[0]) == len(tail[1]) >= 2):
        raise MeasureError("a course to join needs two points or more, each with an offset")
    if not tail_times[0] <= times[-1] < tail_times[-1]:
        raise MeasureError("the tail deck does not span the end of the latency deck's course")
    level = float(np.interp(times[-1], tail_times, tail[1]))
    later = tail_times > times[-1]
    return (list(times) + [float(value) for value in tail_times[later]],
            [offset + level for offset in offsets] + [float(value) for value in np.asarray(tail[1])[later]])


def tail_deck(corner, name, band, vi, stop=COURSE_STOP):
    """The VCO with coil and bias cell, released from its start clamp at 0.2 ns."""
    vdd = corner.vdd
    bits = "\n".join(f"vb{k} b{k} 0 {vdd if (band >> k) & 1 else 0}" for k in range(5))
    return pump.supplies(corner) + f"""
rload_icp_p icp_p 0 5k
rload_icp_i icp_i 0 5k
rload_ihold ihold 0 5k
vvi vi 0 {vi}
vvp vp 0 {0.6}
vstart start 0 pwl(0 0 0.2n 0 0.23n {vdd})
{bits}
xvco vp vi b0 b1 b2 b3 b4 vcc start ivco coil_p coil_n coil_ct odp odn obp obn vcc 0 vco
xcoil coil_p coil_n coil_ct 0 coil
cdp odp 0 20f
cdn odn 0 20f
cbp obp 0 20f
cbn obn 0 20f
.control
save v(start) v(coil_p) v(coil_n)
tran 1p {stop} 0 {COURSE_STEP}
wrdata {name}.txt v(start) v(coil_p)-v(coil_n)
.endc
"""


def drift_tail(corner, band, vi, name="course_tail"):
    """The tail deck's course at the corner's temperature."""
    spice.run(corner, name, spice.deck(corner, "model wake drift tail", tail_deck(corner, name, band, vi)))
    t, start, tank = spice.columns(corner.folder / f"{name}.txt", 2)
    return tail_course(t, start, tank, corner.vdd / 2)


# ------------------------------------------------------------------------------
# VCO
# ------------------------------------------------------------------------------
# The pump bench's VCO decks: trapezoidal at 0.9 ps, about 110 steps a cycle,
# which reads some 250 ppm low. The gains are the response within 0.5 to
# 1.5 ns of a step of vi or vp, which is what the loop sees from one cycle to
# the next.

def trim_table(found, codes=TRIM_TABLE):
    """Delays of the trim codes from code 0, from the first errors of latency decks by code."""
    if set(found) != set(codes) or not np.all(np.isfinite(list(found.values()))):
        raise MeasureError(f"the trim table needs finite first errors at codes {codes}")
    delays = [float(found[code] - found[codes[0]]) for code in codes]
    # every step must delay the edge, by less than a VCO period a code
    if np.any(np.diff(delays) <= 0) or np.any(np.diff(delays) / np.diff(codes) >= 20e-12):
        raise MeasureError("trim delays " + ", ".join(f"{value * 1e12:.1f}" for value in delays)
                           + " ps are not rising by a step in reason")
    return delays


def lc_table(codes, found, count=32):
    """Band frequencies for every code, with 1/f^2 linear in the five bits of the bank."""
    codes = np.asarray(codes, dtype=int)
    found = np.asarray(found, dtype=float)
    if codes.size != found.size or not np.all(np.isfinite(found)) or np.any(found <= 0):
        raise MeasureError("the band fit needs finite, positive frequencies, one a code")

    def bits(values):
        return np.column_stack([np.ones(len(values))] + [(np.asarray(values) >> k) & 1 for k in range(5)])

    if np.linalg.matrix_rank(bits(codes)) < 6:
        raise MeasureError("the codes run do not set every bit of the bank apart")
    weights = np.linalg.lstsq(bits(codes), 1 / found ** 2, rcond=None)[0]
    if np.any(weights[1:] <= 0):
        raise MeasureError("a bank bit does not lower the frequency")
    table = 1 / np.sqrt(bits(range(count)) @ weights)
    miss = (1 / np.sqrt(bits(codes) @ weights) / found - 1) * 1e6
    return table, float(np.max(np.abs(miss)))


def channel_gains(corner, code):
    name = f"gains_{code:02d}"
    stop = pump.GAIN_SEGMENTS[-1][1]
    t, tank = pump.simulate(corner, name, pump.vco_deck(corner, name, code, pump.GAIN_SEGMENTS, stop), 1)
    found = [pump.window_frequency(t, tank, end - pump.GAIN_WINDOW, end) for _, end, _, _ in pump.GAIN_SEGMENTS]
    segments = pump.GAIN_SEGMENTS
    kvi = (found[1] - found[0]) / (segments[1][2] - segments[0][2])
    kvp = (found[2] - found[3]) / (segments[2][3] - segments[3][3])
    if not (0 < kvp < 5e9 and 0 < kvi < 5e9):
        raise MeasureError(f"band {code}: VCO gains out of reason, Kvp {kvp / 1e6:.1f}, Kvi {kvi / 1e6:.1f} MHz/V")
    return kvp, kvi


# ------------------------------------------------------------------------------
# Every block of the model at the corner
# ------------------------------------------------------------------------------

def measure(corner, workers=2, lock_vi=pump.VI_MID, restart=True, lock=None, hold=True, lock_workers=1):
    """Params of the corner and the figures they come from, the lock point taken at lock_vi.

    lock takes the figures of lock_point at lock_vi where they are measured already.
    Without restart the latency decks are left out, the latency stays at its default and the
    VCO has no wake drift. Without hold the held-node decks are left out and Params keeps its
    planned hold figures. With neither, only the decks of the open-loop gain run."""
    with ThreadPoolExecutor(workers) as pool:
        # the lock decks run on one worker beside the rest, one after another unless lock_workers allows more
        lock_job = pool.submit(lock_point, corner, lock_vi, 1.0, "path", None, lock_workers) if lock is None else None
        bands = [pool.submit(pump.band_frequency, corner, code) for code in BANDS]
        table = pool.submit(pump_table, corner)
        leakage = pool.submit(hold_leakage, corner) if hold else None
        steps = pool.submit(hold_steps, corner) if hold else None
        band_found = [job.result() for job in bands]
        band_hz, fit_ppm = lc_table(BANDS, band_found)
        codes = {ratio: int(np.argmin(np.abs(band_hz - ratio * 320e6))) for ratio in (30, 31)}
        gains = {ratio: pool.submit(channel_gains, corner, code) for ratio, code in codes.items()}
        # the tail deck is the longest, so it starts early
        tail = pool.submit(drift_tail, corner, codes[31], lock_vi) if restart else None
        temperatures = sorted({round(corner.temp), *ENDS, *COUNT_TEMPERATURES}) if restart else []
        latency = {temperature: pool.submit(restart_latency, corner, codes[31], lock_vi, temperature, TRIM,
                                            temperature == round(corner.temp))
                   for temperature in temperatures}
        table_jobs = {code: pool.submit(restart_latency, corner, codes[31], lock_vi, round(corner.temp), code)
                      for code in TRIM_TABLE if code != TRIM} if restart else {}
        thresholds = pool.submit(flag.measured_thresholds, corner, FLAG_STEPS) if restart else None
        lock = lock_job.result() if lock_job else lock
        gains = {ratio: job.result() for ratio, job in gains.items()}
        latency, missing = outcomes(latency)
        vi_grid, ii_up, ii_dn = table.result()
        leakage = leakage.result() if hold else {}
        hold_step, release_step = steps.result() if hold else (None, None)

    # assembly
    # gains between the channel bands go as a power of the band frequency, from both channels
    kvp, kvi = gains[31]
    gain_band = codes[31]
    spread = np.log(band_hz[codes[31]] / band_hz[codes[30]])
    kvi_exponent = np.log(kvi / gains[30][1]) / spread
    kvp_exponent = float(np.log(kvp / gains[30][0]) / spread)
    span = [0.4 * kvi * (frequency / band_hz[gain_band]) ** kvi_exponent for frequency in band_hz]
    up, down = float(np.interp(lock_vi, vi_grid, ii_up)), float(np.interp(lock_vi, vi_grid, ii_dn))
    # drift of vi a second per second of offset is the pump current over Ci and the period
    ci = (up + down) / 2 / (lock["integral_slope"] * T_REF)
    skew = lock["lock"] - lock["trst"] * (down - up) / min(up, down)
    if round(corner.temp) in missing:
        raise missing[round(corner.temp)]
    if restart:
        first_errors = ({code: job.result()[0] for code, job in table_jobs.items()}
                        | {TRIM: latency[round(corner.temp)][0]})
        table = trim_table(first_errors)
        step = trim_step((TRIM, first_errors[TRIM]), (TRIM_LOW, first_errors[TRIM_LOW]))
        trimmed = first_errors[TRIM_LOW]
        drift_times, drift_offsets = joined_course(latency[round(corner.temp)][3], tail.result())
    else:
        table, step, trimmed = [], Params().trim_step, Params().restart_latency
        drift_times, drift_offsets = [], []
    # the bands were run with vp at VP_MID; the model holds them at vp = vref
    shifted = [float(value) + kvp * (lock["vref"] - pump.VP_MID) * (value / band_hz[gain_band]) ** kvp_exponent
               for value in band_hz]
    held, held_figures = {}, {}
    if hold:
        held = {"hold_leakage": [leakage[level] for level in sorted(leakage)], "leak_vi": sorted(leakage),
                "hold_step": hold_step, "release_step": release_step}
        held_figures = {
            **{f"hold_leakage_{level * 100:.0f}_pa": value * 1e12 for level, value in leakage.items()},
            "hold_leakage_pa": max(leakage.values(), key=abs) * 1e12,
            "hold_step_mv": hold_step * 1e3, "release_step_mv": release_step * 1e3,
        }
    params = Params(band_hz=shifted, band_span_hz=span, kvi=kvi, kvp=kvp, kvp_exponent=kvp_exponent,
                    gain_band=gain_band, vi_grid=vi_grid, ii_up=ii_up, ii_dn=ii_dn, ci=ci,
                    vp_area=lock["vp_area"], tau_p=lock["tau_p"], vp_area_lock=lock["vp_area_lock"],
                    trst=lock["trst"], skew=skew, pump_delay=lock["pump_delay"], vref=lock["vref"], vdd=corner.vdd,
                    **held,
                    restart_latency=trimmed, trim_step=step, trim_codes=list(TRIM_TABLE) if table else [],
                    trim_delays=table, drift_times=drift_times, drift_offsets=drift_offsets,
                    **flag_margins(thresholds)).check()
    figures = {
        **{f"band_{code:02d}_ghz": value / 1e9 for code, value in zip(BANDS, band_found)},
        "band_fit_ppm": fit_ppm,
        "band_9600": codes[30], "band_9920": codes[31],
        "kvp_mhz_per_v": kvp / 1e6, "kvi_mhz_per_v": kvi / 1e6,
        "kvp_9600_mhz_per_v": gains[30][0] / 1e6, "kvi_9600_mhz_per_v": gains[30][1] / 1e6,
        "kvi_exponent": float(kvi_exponent), "kvp_exponent": kvp_exponent,
        "ii_up_ua": up * 1e6, "ii_dn_ua": down * 1e6, "ci_pf": ci * 1e12,
        "vref_v": lock["vref"], "path_lock_ps": lock["lock"] * 1e12, "trst_ps": lock["trst"] * 1e12, "skew_ps": skew * 1e12,
        "vp_area_mvns_per_ps": lock["vp_area"], "vp_area_lock_mvns": lock["vp_area_lock"] * 1e12,
        "tau_p_ns": lock["tau_p"] * 1e9, "pump_delay_ns": lock["pump_delay"] * 1e9,
        "lock_spread_ps": lock["spread"] * 1e12,
        **held_figures,
        **{f"latency_{label(temperature)}_ps": value[0] * 1e12 for temperature, value in latency.items()},
    }
    if restart:
        figures["restart_latency_ps"] = params.restart_latency * 1e12
        figures["flag_margin_lag_ps"] = params.wide_lag * 1e12
        figures["flag_margin_lead_ps"] = params.wide_lead * 1e12
        figures["trim_step_ps"] = step * 1e12
        figures |= {f"trim_delay_{code:02d}_ps": value * 1e12 for code, value in zip(TRIM_TABLE, table)}
    if restart and not missing:
        figures["latency_drift_ps"] = (latency[ENDS[1]][0] - latency[ENDS[0]][0]) * 1e12
        counts = {temperature: latency[temperature][2] for temperature in COUNT_TEMPERATURES}
        figures |= {f"restart_count_{label(temperature)}": value for temperature, value in counts.items()}
        figures["restart_count_spread"] = count_spread(counts)
    figures["latency_missing"] = {temperature: str(problem) for temperature, problem in missing.items()}
    return params, figures


def outcomes(jobs):
    """Results of the jobs that ran, and the failure of each that did not."""
    done, failed = {}, {}
    for key, job in jobs.items():
        try:
            done[key] = job.result()
        except (spice.SimulationError, MeasureError) as problem:
            failed[key] = problem
    return done, failed


def flag_margins(job):
    """Model margins of the phase flag from the flag decks: the least flagged error of
    each sign less half the sweep's step, so the model's threshold sits between the
    last quiet step and the first flagged one. Without the decks the planned margin stays."""
    if job is None:
        return {}
    found = job.result()
    if set(found) != {"lead", "lag"} or min(found.values()) <= flag.STEP / 2:
        raise MeasureError(f"the phase flag's thresholds are not of the flag bench's form: {found}")
    return {"wide_lag": found["lag"] - flag.STEP / 2, "wide_lead": found["lead"] - flag.STEP / 2}


def label(temperature):
    return f"{'m' if temperature < 0 else ''}{abs(temperature):g}"


def trimmed_latency(params, figures):
    """Restart latency at trim 0 with the blocks at -40 C and at 125 C."""
    if figures["latency_missing"]:
        raise MeasureError("restart latency not measured at " + "; ".join(
            f"{temperature} C ({problem})" for temperature, problem in figures["latency_missing"].items()))
    offset = params.trim_delay(TRIM)
    return tuple(figures[f"latency_{label(temperature)}_ps"] * 1e-12 - offset for temperature in ENDS)
