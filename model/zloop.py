# ------------------------------------------------------------------------------
# zloop.py    sampled model of the synthesizer loop
# ------------------------------------------------------------------------------

import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

# Design centre at tt: band table of the vco bench (mid-points of its vi = 0.40
# and 0.80 V runs, at 0.85 ps, so about 230 ppm low), gains at band 12, pump
# currents, proportional area and lock point of the pump bench, hold figures of
# the restart bench, R Cp, Ci and trst of the loop plan, the pump delay of the
# model bench and the arbiter's decision point of the arbiter bench at tt.
_BAND_ENDS_TT = (
    (10.79192e9, 11.00735e9), (10.71212e9, 10.92602e9), (10.62368e9, 10.83563e9), (10.54747e9, 10.75763e9),
    (10.45202e9, 10.65975e9), (10.37928e9, 10.58498e9), (10.29850e9, 10.50189e9), (10.22883e9, 10.43009e9),
    (10.13103e9, 10.32925e9), (10.06459e9, 10.26059e9), (9.990443e9, 10.18426e9), (9.926708e9, 10.11824e9),
    (9.846692e9, 10.03539e9), (9.785593e9, 9.972021e9), (9.717607e9, 9.901499e9), (9.658867e9, 9.840515e9),
    (9.567093e9, 9.745185e9), (9.510981e9, 9.686867e9), (9.448381e9, 9.621912e9), (9.394351e9, 9.565700e9),
    (9.326351e9, 9.494969e9), (9.274302e9, 9.440839e9), (9.216339e9, 9.380509e9), (9.165592e9, 9.328253e9),
    (9.094761e9, 9.254552e9), (9.046476e9, 9.204288e9), (8.992613e9, 9.147992e9), (8.945682e9, 9.099376e9),
    (8.886815e9, 9.038117e9), (8.841712e9, 8.991187e9), (8.791384e9, 8.938664e9), (8.747713e9, 8.893210e9),
)


def _band_centres():
    return [(low + high) / 2 for low, high in _BAND_ENDS_TT]


def _band_spans():
    return [high - low for low, high in _BAND_ENDS_TT]


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Parameters of one corner
# ------------------------------------------------------------------------------

@dataclass
class Params:
    f_ref: float = 320e6
    n_base: int = 30

    # VCO: band_hz at vi_centre and vp = vref; band_span_hz from vi = 0.40 to 0.80 V
    band_hz: list = field(default_factory=_band_centres)
    band_span_hz: list = field(default_factory=_band_spans)
    vi_centre: float = 0.60
    kvi: float = 505e6
    kvp: float = 284e6
    gain_band: int = 12
    kvp_exponent: float = 3.0           # Kvp against band frequency, f ** exponent

    # integral pump against vi, and filter
    vi_grid: list = field(default_factory=lambda: [0.40, 0.60, 0.80])
    ii_up: list = field(default_factory=lambda: [305.92e-6] * 3)
    ii_dn: list = field(default_factory=lambda: [305.80e-6] * 3)
    ci: float = 15e-12
    vref: float = 0.60
    vdd: float = 1.2

    # proportional response: area of vp - vref per second of phase error (equal
    # to mV ns per ps), its decay time, and the area a cycle left at the lock point
    vp_area: float = 5.53
    tau_p: float = 3.51e-9
    vp_area_lock: float = 0.0

    # PFD: reset pulse, and the skew of its effective fb edge that the switches'
    # unequal on-times leave (lock point less the integral pump's own offset)
    trst: float = 150e-12
    skew: float = 5.889e-12
    pump_delay: float = 0.42e-9
    # phase flag: the lone up time (fb lagging) and lone dn time (fb leading)
    # beyond which a pulse sets wide; the flag bench's least flagged error less
    # half its 5 ps step, or the planned 25 ps where the flag was not measured
    wide_lag: float = 25e-12
    wide_lead: float = 25e-12

    # hold, restart and monitor
    hold_leakage: object = 64.4e-12     # A into vi, or a list on leak_vi
    leak_vi: list = field(default_factory=lambda: [0.44, 0.60, 0.76])
    hold_step: float = 1.49e-3
    release_step: float = -0.108e-3
    restart_latency: float = -1.27e-9
    trim_step: float = 6.3e-12
    # delay of the restart trim at these codes from code 0; empty for trim_step a code
    trim_codes: list = field(default_factory=list)
    trim_delays: list = field(default_factory=list)
    release_edges: int = 3
    # restart arbiter: fb-minus-ref_pfd offset at the PFD inputs below which early is
    # set; the arbiter's skew places it on the lock point
    arbiter_point: float = 9.28e-12

    # Restart slip (slip cell and restart cell): after the first fb edge the
    # chain divides by N - 1 for slip cycles, then done rises on the falling fb
    # edge and the PFD enable takes it on the enable_edges-th falling reference
    # edge after it (two synchronising flip-flops and the enable's own). With
    # slip 0 done is high through the release, and the PFD enable rises on the
    # first falling reference edge (latency deck, tt, schematic).
    enable_edges: int = 3

    # VCO frequency after a release: offset from the settled frequency against
    # time after the releasing edge, interpolated and held at its last point,
    # where the measured course has settled. Empty for no drift.
    drift_times: list = field(default_factory=list)
    drift_offsets: list = field(default_factory=list)

    vi_low_level: float = 0.44
    vi_high_level: float = 0.76

    def to_json(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        data = json.loads(Path(path).read_text())
        known = {item.name for item in fields(cls)}
        unknown = set(data) - known
        if unknown:
            raise ModelError(f"{path}: unknown parameters {', '.join(sorted(unknown))}")
        params = cls(**data)
        params.check()
        return params

    def check(self):
        if len(self.band_hz) != 32 or len(self.band_span_hz) != 32:
            raise ModelError("the band table needs 32 entries")
        if not (len(self.vi_grid) == len(self.ii_up) == len(self.ii_dn) >= 2):
            raise ModelError("pump tables differ in length or hold fewer than two points")
        if np.any(np.diff(self.vi_grid) <= 0):
            raise ModelError("the pump table's vi does not rise")
        values = [self.f_ref, self.kvi, self.kvp, self.ci, self.tau_p, self.vp_area, self.trst, self.trim_step,
                  self.arbiter_point]
        values += list(self.band_hz) + list(self.ii_up) + list(self.ii_dn)
        if not np.all(np.isfinite(values)) or min(self.f_ref, self.kvi, self.kvp, self.ci, self.tau_p,
                                                   self.vp_area, self.trst, self.trim_step) <= 0:
            raise ModelError("a parameter is not finite or not positive")
        if not np.all(np.isfinite(list(self.band_span_hz))):
            raise ModelError("a band span is not finite")
        if len(self.drift_times) != len(self.drift_offsets) or (len(self.drift_times) and (
                len(self.drift_times) < 2 or self.drift_times[0] < 0 or np.any(np.diff(self.drift_times) <= 0)
                or not np.all(np.isfinite(list(self.drift_times) + list(self.drift_offsets))))):
            raise ModelError("the wake drift needs finite offsets at two or more rising times from 0")
        if len(self.trim_codes) != len(self.trim_delays) or (self.trim_codes and (
                self.trim_codes[0] != 0 or self.trim_codes[-1] != 31 or np.any(np.diff(self.trim_codes) <= 0)
                or not np.all(np.isfinite(self.trim_delays)) or np.any(np.diff(self.trim_delays) <= 0))):
            raise ModelError("the trim table needs rising delays at rising codes from 0 to 31")
        if not (isinstance(self.enable_edges, int) and self.enable_edges >= 1):
            raise ModelError("enable_edges must be a whole number of at least 1")
        return self

    # derived figures
    def trim_delay(self, code):
        """Restart delay of a trim code from code 0."""
        if not self.trim_codes:
            return code * self.trim_step
        return float(np.interp(code, self.trim_codes, self.trim_delays))

    def restart_error(self, slip, trim, ratio):
        """First compared error, raw, after a release with the VCO at ratio x f_ref and no
        drift: latency and trim delay less the slipped VCO periods, wrapped as the PFD and
        the arbiter wrap it."""
        period = 1 / self.f_ref
        error = self.restart_latency + self.trim_delay(trim) - slip * period / ratio
        return (error + period / 2) % period - period / 2

    def ii(self, vi):
        return float(np.interp(vi, self.vi_grid, self.ii_up)), float(np.interp(vi, self.vi_grid, self.ii_dn))

    def leakage(self, vi):
        if np.ndim(self.hold_leakage) == 0:
            return float(self.hold_leakage)
        return float(np.interp(vi, self.leak_vi, self.hold_leakage))

    def drift(self, elapsed):
        """Relative VCO frequency offset at elapsed seconds after the releasing edge."""
        if len(self.drift_times) == 0:
            return 0.0
        return float(np.interp(elapsed, self.drift_times, self.drift_offsets))

    def lock_point(self, vi):
        """Settled fb-minus-ref offset at vi: the skew, and the pump mismatch over trst."""
        up, down = self.ii(vi)
        return self.skew + self.trst * (down - up) / min(up, down)

    def gains(self, band):
        """Kvi and Kvp at a band: Kvi scaled from the gain band by the band's span, Kvp by its frequency."""
        span = self.band_span_hz[band] / self.band_span_hz[self.gain_band]
        ratio = self.band_hz[band] / self.band_hz[self.gain_band]
        return self.kvi * span, self.kvp * ratio ** self.kvp_exponent

    def channel_band(self, ratio):
        """Band nearest to ratio x f_ref at vi_centre."""
        return int(np.argmin(np.abs(np.asarray(self.band_hz) - ratio * self.f_ref)))


# ------------------------------------------------------------------------------
# Controls and results of one reference cycle
# ------------------------------------------------------------------------------

@dataclass
class Controls:
    band: int = 16
    n0: int = 1
    slip: int = 0
    trim: int = 16
    en_bias: bool = False
    en_vco: bool = False
    en_div: bool = False
    en_cp: bool = False
    en_out: bool = False
    hold: bool = False
    precharge: bool = False
    restart_req: bool = False


@dataclass
class Cycle:
    t: float
    fb_edges: list
    vi: float
    vp: float
    vi_low: bool
    vi_high: bool
    wide: bool
    early: object
    phase_error: object
    freq_error_ppm: object


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

class Synth:
    def __init__(self, params: Params, tank_shift: float = 0.0, seed: int = 1):
        self.params = params.check()
        self.tank_shift = tank_shift
        # The loop holds no random source; the seed only names the run.
        self.seed = seed
        self.k = 0
        self.vi = params.vref
        self.x = 0.0                        # vp - vref
        self.running = False
        self.phase = 0.0                    # VCO cycles since the last divider edge
        self.target = 0.0                   # cycles at which the divider gives its next edge
        self.recent = []                    # fb edges of this and the previous cycle
        self.up = self.dn = False
        self.up_since = self.dn_since = None
        self.reset_at = None
        self.events = []                    # PFD input edges after the pump delay
        self.req_edges = 0
        self.hold = False
        self.woken_at = None                # release time, until the first comparison
        self.released_at = None
        self.slip = 0                       # fb cycles at ratio - 1 after the first
        self.fb_count = 0                   # fb edges since the release
        self.pfd_from = None                # time the PFD enable rises, once known

    # ------------------------------------------------------------------------------
    # VCO and filter between events
    # ------------------------------------------------------------------------------

    def _advance(self, span, f0, kvi, kvp, drive, current):
        """Move vi and vp over span with the pumps' drive held; returns the VCO cycles gained."""
        p = self.params
        slope = current / p.ci
        settle = drive * p.vp_area
        decay = math.exp(-span / p.tau_p)
        gained = (f0 + kvi * (self.vi - p.vi_centre)) * span + kvi * slope * span ** 2 / 2
        gained += kvp * (settle * span + (self.x - settle) * p.tau_p * (1 - decay))
        self.vi = min(max(self.vi + slope * span, 0.0), p.vdd)
        self.x = min(max(settle + (self.x - settle) * decay, -p.vref), p.vdd - p.vref)
        return gained

    def _crossing(self, f0, kvi, kvp, drive, current):
        """Time until the VCO reaches the divider's next edge, with the drive held."""
        p = self.params
        need = self.target - self.phase
        if need <= 0:
            return 0.0
        slope = current / p.ci
        settle = drive * p.vp_area
        base = f0 + kvi * (self.vi - p.vi_centre)
        delta = need / base
        for _ in range(30):
            decay = math.exp(-delta / p.tau_p)
            miss = base * delta + kvi * slope * delta ** 2 / 2 \
                + kvp * (settle * delta + (self.x - settle) * p.tau_p * (1 - decay)) - need
            rate = base + kvi * slope * delta + kvp * (settle + (self.x - settle) * decay)
            delta -= miss / rate
            if abs(miss) < 1e-9:
                break
        return max(delta, 0.0)

    # ------------------------------------------------------------------------------
    # One reference cycle
    # ------------------------------------------------------------------------------

    def _modulus(self, ratio):
        """Cycles to the next fb edge: N - 1 from the first fb edge for slip cycles."""
        return ratio - 1 if 1 <= self.fb_count <= self.slip else ratio

    def _falling_after(self, when, count):
        """The count-th falling reference edge after when."""
        period = 1 / self.params.f_ref
        first = math.floor(when / period - 0.5) + 1
        return (first + count - 1 + 0.5) * period

    def step(self, controls: Controls) -> Cycle:
        p = self.params
        period = 1 / p.f_ref
        index = self.k
        start = index * period
        end = start + period
        self.k += 1
        ratio = p.n_base + int(controls.n0)
        kvi, kvp = p.gains(controls.band)
        tank = p.band_hz[controls.band] * (1 + self.tank_shift)

        # hold and precharge of the integral node
        if controls.hold and not self.hold:
            self.vi += p.hold_step
        elif self.hold and not controls.hold:
            self.vi += p.release_step
        self.hold = controls.hold
        if self.hold:
            self.vi += p.leakage(self.vi) / p.ci * period
        if controls.precharge:
            self.vi = p.vref

        # oscillator off, or released by this edge
        powered = controls.en_bias and controls.en_vco
        if not powered:
            self.running = False
            self.woken_at = None
            self.released_at = None
            self.events = []
            self._clear_pfd()
        self.req_edges = self.req_edges + 1 if powered and controls.restart_req else 0
        released = powered and not self.running and self.req_edges == p.release_edges
        if released:
            self.released_at = start
        drift = 0.0 if self.released_at is None else p.drift(start + period / 2 - self.released_at)
        f0 = tank * (1 + drift)
        if released:
            self.running = True
            self.events = []
            self._clear_pfd()
            self.recent = []
            self.woken_at = start
            self.slip = int(controls.slip)
            self.fb_count = 0
            self.pfd_from = start + period / 2 if self.slip == 0 else None
            self.phase = -(p.restart_latency + p.trim_delay(controls.trim)) * f0
            self.target = self._modulus(ratio)
        dividing = self.running and controls.en_div
        pumps = self.running and controls.en_cp
        enabled = self.running and self.pfd_from is not None and start >= self.pfd_from

        # The skew stands for the switches' unequal on-times: a later reference
        # edge at the PFD when positive, a later fb edge when negative.
        skew = p.skew
        events = self.events
        if enabled:
            events.append((start + p.pump_delay + max(skew, 0.0), "ref"))
        fb_edges, wide, gained = [], False, 0.0
        now = start
        while True:
            drive, current = self._drive(pumps)
            when, kind = end, "end"
            for item in events:
                if item[0] < when:
                    when, kind = item
            if self.reset_at is not None and self.reset_at < when:
                when, kind = self.reset_at, "reset"
            if self.running:
                found = now + self._crossing(f0, kvi, kvp, drive, current)
                if found < when:
                    when, kind = found, "vco"
            if when > now:
                cycles = self._advance(when - now, f0, kvi, kvp, drive, current)
                if self.running:
                    self.phase += cycles
                    gained += cycles
            now = when

            if kind == "end":
                break
            if kind == "vco":
                self.phase = 0.0
                if dividing:
                    self.fb_count += 1
                    fb_edges.append(when)
                    if self.pfd_from is None and self.fb_count == self.slip + 1:
                        # done on the falling edge of the first whole cycle
                        falling = when + ratio / 2 / (f0 + kvi * (self.vi - p.vi_centre))
                        self.pfd_from = self._falling_after(falling, p.enable_edges)
                    if self.pfd_from is not None and when >= self.pfd_from:
                        events.append((when + p.pump_delay + max(-skew, 0.0), "fb"))
                self.target = self._modulus(ratio)
                continue
            if kind == "reset":
                wide |= self._reset(when, pumps, skew)
                continue
            events.remove((when, kind))
            if kind == "ref":
                self.up, self.up_since = True, self.up_since if self.up else when
            else:
                self.dn, self.dn_since = True, self.dn_since if self.dn else when
            if self.up and self.dn and self.reset_at is None:
                self.reset_at = when + p.trst

        # a pulse still open at the cycle's end counts as wide once long enough
        for active, since, margin in ((self.up, self.up_since, p.wide_lag), (self.dn, self.dn_since, p.wide_lead)):
            if active and end - since > p.trst + margin:
                wide = True

        # comparison of this reference edge with its nearest fb edge
        self.recent = [edge for edge in self.recent if edge > start - period] + fb_edges
        phase_error, early = None, None
        if enabled:
            near = [edge for edge in self.recent if abs(edge - start) <= period / 2]
            if near:
                edge = min(near, key=lambda item: abs(item - start))
                phase_error = edge - start - p.lock_point(self.vi)
                if self.woken_at is not None:
                    # early is 1 when the first compared fb edge after the release
                    # led its place at the arbiter's decision point
                    early = edge - start < p.arbiter_point
                    self.woken_at = None
        freq_error = (gained / period / (ratio * p.f_ref) - 1) * 1e6 if self.running and not released else None
        vp = p.vref + self.x
        return Cycle(t=start, fb_edges=fb_edges, vi=self.vi, vp=vp,
                     vi_low=self.vi < p.vi_low_level, vi_high=self.vi > p.vi_high_level, wide=wide,
                     early=early, phase_error=phase_error, freq_error_ppm=freq_error)

    # ------------------------------------------------------------------------------
    # PFD and pumps
    # ------------------------------------------------------------------------------

    def _drive(self, pumps):
        """Proportional drive (+1 up alone, -1 dn alone) and integral current into Ci."""
        if not pumps:
            return 0, 0.0
        up, down = self.params.ii(self.vi)
        current = 0.0 if self.hold else (up if self.up else 0.0) - (down if self.dn else 0.0)
        return int(self.up) - int(self.dn), current

    def _reset(self, when, pumps, skew):
        """End of both pulses; returns whether either was wide."""
        p = self.params
        wide = any(since is not None and when - since > p.trst + margin
                   for since, margin in ((self.up_since, p.wide_lag), (self.dn_since, p.wide_lead)))
        if pumps:
            # the area that the proportional pump leaves at the lock point, beyond the up-only time
            extra = p.vp_area_lock - p.vp_area * (p.lock_point(self.vi) - skew)
            self.x = min(max(self.x + extra / p.tau_p, -p.vref), p.vdd - p.vref)
        self._clear_pfd()
        return wide

    def _clear_pfd(self):
        self.up = self.dn = False
        self.up_since = self.dn_since = None
        self.reset_at = None
