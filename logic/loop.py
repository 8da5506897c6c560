# ------------------------------------------------------------------------------
# loop.py    pll_ctrl closed around the loop model in cocotb
# ------------------------------------------------------------------------------

import heapq

import numpy as np
from cocotb.triggers import Timer

from logic.measure import first_rise
from model.zloop import Controls, Synth

RATIO = 4                       # clk80 = ref / 4, fbclk = fb / 4

STATES = ("OFF", "BIAS", "START", "SEARCH", "ACQUIRE", "TRIM", "LOCKED", "STANDBY", "WAKE", "FAIL")

TRACE_FIELDS = ("t", "phase_error", "freq_error_ppm", "vi", "band", "state", "locked", "lost",
                "cal_fail", "trim", "slip", "en_vco", "en_cp", "hold", "restart_req", "flag_test", "wide")

CONTROL_PINS = ("band", "n0", "slip", "trim", "en_bias", "en_vco", "en_div", "en_cp", "en_out",
                "hold", "precharge", "restart_req")


class Loop:
    """The DUT and the model, stepped one reference period at a time.

    Controls are sampled from the DUT just before each reference edge, so the
    model sees a clk80 output change one reference period after the clock edge.
    Pins and bus signals change on the falling edge of clk80, as does the
    asynchronous feedback from the model (vi_mon, wide ORed over the clk80
    cycle, and the arbiter level). A working flag answers flag_test as it
    answers a wide comparison, and a stuck flag ignores it."""

    def __init__(self, dut, params, tank_shift=0.0, seed=1, window_phase=0.0):
        self.dut = dut
        self.params = params
        self.synth = Synth(params, tank_shift=tank_shift, seed=seed)
        period = 1e12 / params.f_ref
        if abs(period - round(period)) > 1e-6:
            raise ValueError(f"the reference period {period} ps is not a whole number of ps")
        self.period = round(period)
        if not 0.0 <= window_phase < 1.0:
            raise ValueError(f"window_phase {window_phase} is outside [0, 1)")
        # fbclk lags the feedback edges by this share of a clk80 period, which
        # moves the count windows against the fbclk edges
        self.fb_delay = round(window_phase * RATIO * self.period)
        self.k = 0
        self.now = 0
        self.queue = []
        self.sequence = 0
        self.fb_count = 0
        self.fbclk = 0
        self.withheld = 0
        self.wide_seen = False
        self.wide_stuck = None
        self.vi_flags = (0, 0)
        self.early = 0
        self.released_at = None
        self.comparison = None
        self.first_compares = []
        self.decisions = []
        self.pins = {}
        self.pin_times = {}
        self.trace = {name: [] for name in TRACE_FIELDS}
        self.checks = []
        self.marks = {}
        self.last = None

    # --------------------------------------------------------------------------
    # Reading the DUT
    # --------------------------------------------------------------------------

    def out(self, name):
        return int(getattr(self.dut, name).value)

    def state(self):
        return STATES[int(self.dut.sequencer.state.value)]

    def controls(self):
        values = {name: self.out(name) for name in CONTROL_PINS}
        for name in CONTROL_PINS[4:]:
            values[name] = bool(values[name])
        return Controls(**values)

    # --------------------------------------------------------------------------
    # One reference period
    # --------------------------------------------------------------------------

    def _push(self, time, name, value):
        heapq.heappush(self.queue, (time, self.sequence, name, value))
        self.sequence += 1

    async def step(self):
        dut = self.dut
        k = self.k
        start = k * self.period

        # falling edge of clk80: pins, bus and the model's flags
        if k % RATIO == RATIO // 2:
            for name, value in self.pins.items():
                getattr(dut, name).value = value
                self.pin_times.setdefault(name, []).append((start * 1e-12, value))
            self.pins = {}
            dut.wide.value = int(self.wide_seen) if self.wide_stuck is None else self.wide_stuck
            dut.vi_low.value, dut.vi_high.value = self.vi_flags
            dut.early.value = self.early
            dut.clk80.value = 0
            self.wide_seen = False

        controls = self.controls()
        if k % RATIO == 0:
            self._decision(start)
            dut.clk80.value = 1

        cycle = self.synth.step(controls)
        self.last = cycle
        self._record(controls, cycle)
        if self.synth.released_at is not None and self.synth.released_at != self.released_at:
            self.comparison = None
        self.released_at = self.synth.released_at

        # feedback divider by 4, held in reset with the 2/3 chain
        if not (controls.en_div and controls.restart_req and controls.en_vco):
            self.fb_count = 0
            self.queue = [item for item in self.queue if item[2] != "fbclk"]
            heapq.heapify(self.queue)
            if self.fbclk:
                self._push(start, "fbclk", 0)
                self.fbclk = 0
        for edge in cycle.fb_edges:
            if self.withheld > 0:
                self.withheld -= 1
                continue
            when = round(edge * 1e12) + self.fb_delay
            if self.fb_count % RATIO == 0:
                self._push(when, "fbclk", 1)
                self.fbclk = 1
            elif self.fb_count % RATIO == RATIO // 2:
                self._push(when, "fbclk", 0)
                self.fbclk = 0
            self.fb_count += 1

        self.wide_seen |= bool(cycle.wide) or bool(self.out("flag_test"))
        self.vi_flags = (int(cycle.vi_low), int(cycle.vi_high))
        if cycle.early is not None:
            self.early = int(cycle.early)
            self.comparison = self.early
            raw = cycle.phase_error + self.synth.params.lock_point(cycle.vi)
            self.first_compares.append((cycle.t, raw, bool(cycle.wide)))

        end = start + self.period
        while self.queue and self.queue[0][0] < end:
            when, _, name, value = heapq.heappop(self.queue)
            if when > self.now:
                await Timer(when - self.now, unit="ps")
                self.now = when
            getattr(dut, name).value = value
        await Timer(end - self.now, unit="ps")
        self.now = end
        self.k += 1

    def _decision(self, start):
        """A trim trial or refresh that the coming clk80 edge takes, with the early it
        sees and the model's first comparison since the last release."""
        sequencer = self.dut.sequencer
        for kind in ("trial", "refresh"):
            if int(getattr(sequencer, f"trim_{kind}").value):
                self.decisions.append((start * 1e-12, kind, int(self.dut.early_s.value), self.comparison))

    def _record(self, controls, cycle):
        trace = self.trace
        trace["t"].append(cycle.t)
        trace["phase_error"].append(np.nan if cycle.phase_error is None else cycle.phase_error)
        trace["freq_error_ppm"].append(np.nan if cycle.freq_error_ppm is None else cycle.freq_error_ppm)
        trace["vi"].append(cycle.vi)
        trace["band"].append(controls.band)
        trace["state"].append(int(self.dut.sequencer.state.value))
        trace["locked"].append(self.out("locked"))
        trace["lost"].append(self.out("lost"))
        trace["cal_fail"].append(self.out("cal_fail"))
        trace["trim"].append(controls.trim)
        trace["slip"].append(controls.slip)
        trace["en_vco"].append(int(controls.en_vco))
        trace["en_cp"].append(int(controls.en_cp))
        trace["hold"].append(int(controls.hold))
        trace["restart_req"].append(int(controls.restart_req))
        trace["flag_test"].append(self.out("flag_test"))
        trace["wide"].append(int(cycle.wide))

    # --------------------------------------------------------------------------
    # Running
    # --------------------------------------------------------------------------

    @property
    def time(self):
        return self.k / self.params.f_ref

    async def run(self, seconds):
        for _ in range(round(seconds * self.params.f_ref)):
            await self.step()

    async def run_until(self, condition, limit):
        """Steps until condition(self) holds; returns the time, or None at the limit (s)."""
        stop = self.time + limit
        while self.time < stop:
            await self.step()
            if condition(self):
                return self.time
        return None

    async def clock_cycles(self, count):
        for _ in range(count * RATIO):
            await self.step()

    async def reset(self):
        dut = self.dut
        for name in ("en", "standby", "chan", "we", "early", "vi_low", "vi_high", "wide", "fbclk"):
            getattr(dut, name).value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.clk80.value = 0
        dut.rst_n.value = 0

        # the first reference period only lets the reset settle, with the model idle
        self.synth.step(Controls())
        await Timer(self.period, unit="ps")
        self.now = self.period
        self.k = 1
        await self.clock_cycles(2)
        self.pins["rst_n"] = 1
        await self.clock_cycles(2)

    def set_pins(self, **values):
        """Pin changes, applied together on the next falling edge of clk80."""
        self.pins.update(values)

    def stick_wide(self, level):
        """Holds the phase flag at level from the next falling edge of clk80."""
        self.wide_stuck = int(level)

    def withhold_fb(self, count):
        """Keeps count feedback edges from fbclk while the loop itself runs on."""
        self.withheld += count

    # --------------------------------------------------------------------------
    # Register bus
    # --------------------------------------------------------------------------

    async def _falling_edge(self):
        while True:
            await self.step()
            if self.k % RATIO == RATIO // 2 + 1:
                return

    async def write(self, address, data):
        self.set_pins(addr=address, wdata=data, we=1)
        await self._falling_edge()
        self.set_pins(we=0)
        await self._falling_edge()

    async def read(self, address):
        self.set_pins(addr=address)
        await self._falling_edge()
        return self.out("rdata")

    # --------------------------------------------------------------------------
    # Results
    # --------------------------------------------------------------------------

    def check(self, name, passed, detail=""):
        self.checks.append((name, bool(passed), str(detail)))
        return bool(passed)

    def pin_time(self, name, value, after=0.0):
        for when, level in self.pin_times.get(name, []):
            if level == value and when >= after:
                return when
        return None

    def arrays(self):
        return {name: np.asarray(values) for name, values in self.trace.items()}

    def times(self):
        marks = dict(self.marks)
        marks.setdefault("t_enable", self.pin_time("en", 1))
        wakes = [when for when, level in self.pin_times.get("standby", []) if level == 0]
        marks.setdefault("t_wake", wakes[-1] if wakes else None)
        since = marks["t_wake"] if marks["t_wake"] is not None else marks["t_enable"]
        if since is not None and "t_locked" not in marks and len(self.trace["t"]) > 1:
            marks["t_locked"] = first_rise(self.trace["t"], self.trace["locked"], since)
        return marks
