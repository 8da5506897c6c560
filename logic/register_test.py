# ------------------------------------------------------------------------------
# register_test.py    pll_ctrl registers against the register map
# ------------------------------------------------------------------------------

import os
import re

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from logic.register_map import ADDRESSES, ROOT, load

CLK80 = 12500                   # ps
FBCLK_DELAY = 3100              # ps, fbclk at the clk80 rate, so every count window is good
BUS = ("clk", "rst_n", "addr", "wdata", "we", "rdata")


def document():
    return load(os.environ.get("REGISTER_MAP", ROOT / "doc" / "register_map.rst"))


def ports(path=ROOT / "rtl" / "pll_regs.sv"):
    """Width of every port of pll_regs, by name."""
    found = {}
    for match in re.finditer(r"^\s*(?:input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", path.read_text(), re.M):
        high, low, name = match.groups()
        found[name] = int(high) - int(low) + 1 if high else 1
    if not found:
        raise AssertionError(f"no ports found in {path}")
    return found


def level(handle):
    return int(handle.value)


# ------------------------------------------------------------------------------
# Bus and pins
# ------------------------------------------------------------------------------

class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.registers, self.states = document()
        self.regs = dut.regs
        self.errors = []

    def check(self, passed, message):
        if not passed:
            self.errors.append(message)
            self.dut._log.error(message)

    def finish(self):
        assert not self.errors, f"{len(self.errors)} checks failed, first: {self.errors[0]}"

    async def start(self):
        dut = self.dut
        for name in ("en", "standby", "chan", "addr", "wdata", "we", "early", "vi_low", "vi_high", "wide"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0

        # a test's clocks end with it
        Clock(dut.clk80, CLK80, unit="ps").start()
        await Timer(FBCLK_DELAY, unit="ps")
        Clock(dut.fbclk, CLK80, unit="ps").start()
        await self.cycles(3)
        dut.rst_n.value = 1
        await self.cycles(3)

    async def cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.clk80)

    async def write(self, address, data):
        """One cycle of we; returns the pulse fields seen in the cycle after the write edge."""
        dut = self.dut
        await FallingEdge(dut.clk80)
        dut.addr.value = address
        dut.wdata.value = data
        dut.we.value = 1
        await FallingEdge(dut.clk80)
        dut.we.value = 0
        return {name: level(getattr(self.regs, name)) for name in self.pulses}

    async def read(self, address):
        await FallingEdge(self.dut.clk80)
        self.dut.addr.value = address
        await Timer(1000, unit="ps")
        return level(self.dut.rdata)

    async def status(self):
        data = await self.read(self.registers.address("STATUS"))
        return data >> 4, data & 0x7

    async def wait_state(self, state, limit):
        """Polls STATUS until the state is reached; returns the cycles taken or None."""
        code = self.states[state]
        for cycle in range(limit):
            if (await self.status())[0] == code:
                return cycle
        return None

    @property
    def pulses(self):
        names = [field.name for field in self.registers.fields if field.access == "WSC"]
        return names + [f"clear_{field.name}" for field in self.registers.fields if field.access == "RW1C"]


async def flag_cell(dut):
    """Answers each flag_test with one clk80 cycle of wide, as the phase flag does."""
    while True:
        await FallingEdge(dut.clk80)
        if level(dut.flag_test):
            dut.wide.value = 1
            await FallingEdge(dut.clk80)
            dut.wide.value = 0


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

@cocotb.test()
async def reset_values(dut):
    """Every field of the table is a port of pll_regs, and holds its reset value there and on the bus."""
    bench = Bench(dut)
    table = bench.registers
    widths = ports()

    names = {field.name: field for field in table.fields if not field.reserved}
    for name, width in widths.items():
        if name in BUS:
            continue
        base = name.removeprefix("clear_")
        covered = name in names or (base != name and base in names and names[base].access == "RW1C")
        bench.check(covered, f"port {name} of pll_regs is not in the register table")
    for name, field in names.items():
        bench.check(widths.get(name) == field.width,
                    f"field {name} is {field.width} bits in the table and {widths.get(name)} in pll_regs")
        if field.access == "RW1C":
            bench.check(f"clear_{name}" in widths, f"RW1C field {name} has no clear_{name} in pll_regs")

    await bench.start()
    for name, field in names.items():
        if name in widths:
            value = level(getattr(bench.regs, name))
            bench.check(value == field.reset, f"{name} is {value} after reset, the table gives {field.reset}")
    for address in range(ADDRESSES):
        data = await bench.read(address)
        expected = table.read_reset(address)
        bench.check(data == expected, f"0x{address:X} reads 0x{data:02X} after reset, the table gives 0x{expected:02X}")
    bench.finish()


@cocotb.test()
async def write_read_back(dut):
    """Patterns written to every address read back by the table's access codes, with no alias."""
    bench = Bench(dut)
    table = bench.registers
    await bench.start()

    stored = {field.name: field.reset for field in table.fields
              if field.access in ("RW", "WO") and not field.reserved}
    patterns = [0xFF, 0x00] + [1 << bit for bit in range(8)] + [0xA5, 0x5A, 0x00]

    for pattern in patterns:
        for address in range(ADDRESSES):
            pulses = await bench.write(address, pattern)

            # held and pulsed fields
            for field in table.at(address):
                if field.name in stored:
                    stored[field.name] = field.value(pattern)
                if field.access == "WSC":
                    bench.check(pulses[field.name] == field.value(pattern),
                                f"{field.name} pulse {pulses[field.name]} after 0x{pattern:02X} to 0x{address:X}")
                if field.access == "RW1C":
                    name = f"clear_{field.name}"
                    bench.check(pulses[name] == field.value(pattern),
                                f"{name} pulse {pulses[name]} after 0x{pattern:02X} to 0x{address:X}")
            await bench.cycles(1)
            for name in bench.pulses:
                bench.check(level(getattr(bench.regs, name)) == 0, f"{name} still high a cycle after the write")
            for name, value in stored.items():
                held = level(getattr(bench.regs, name))
                bench.check(held == value, f"{name} holds {held} after 0x{pattern:02X} to 0x{address:X}, "
                                           f"written {value}")

            # every address read back
            for other in range(ADDRESSES):
                expected = 0
                for field in table.readable(other):
                    if field.access == "RW":
                        expected |= field.place(stored[field.name])
                    elif field.access in ("RO", "RW1C") and not field.reserved:
                        expected |= field.place(level(getattr(bench.regs, field.name)))
                data = await bench.read(other)
                bench.check(data == expected, f"0x{other:X} reads 0x{data:02X} after 0x{pattern:02X} to "
                                              f"0x{address:X}, expected 0x{expected:02X}")

        # trim codes in use follow the override at once
        if stored["trim_override"]:
            bench.check(level(dut.trim) == stored["trim_value"] and level(dut.slip) == stored["slip_value"],
                        f"trim {level(dut.trim)}, slip {level(dut.slip)} under trim_override after "
                        f"0x{pattern:02X}")
    bench.check(level(dut.band) == table.named("band").reset, f"band moved to {level(dut.band)} with no search")
    bench.finish()


@cocotb.test()
async def sequences(dut):
    """Cold start, channel change, standby, wake, loss, failure and recal, through the bus alone."""
    bench = Bench(dut)
    table = bench.registers
    await bench.start()
    cocotb.start_soon(flag_cell(dut))
    address = table.address
    LOCKED, FAIL = bench.states["LOCKED"], bench.states["FAIL"]

    def ctrl(**bits):
        return sum(table.named(name).place(value) for name, value in bits.items())

    def status(state, **flags):
        return state, sum(table.named(name).place(value) for name, value in flags.items())

    # cold start under both overrides
    band_code, slip_code, trim_code = 21, 19, 20
    await bench.write(address("BAND"), table.named("band_override").place(1) | band_code)
    await bench.write(address("SLIP"), table.named("slip_value").place(slip_code))
    await bench.write(address("TRIM"), table.named("trim_override").place(1) | table.named("trim_value").place(trim_code))
    await bench.write(address("CTRL"), ctrl(enable=1))
    waited = await bench.wait_state("LOCKED", 2000)
    bench.check(waited is not None, f"no lock after the cold start, STATUS {await bench.status()}")
    bench.check(await bench.status() == status(LOCKED, locked=1) and level(dut.locked) == 1,
                f"STATUS {await bench.status()} at lock")
    bench.check(level(dut.band) == band_code and level(dut.n0) == 0 and level(dut.trim) == trim_code and
                level(dut.slip) == slip_code,
                f"band {level(dut.band)}, n0 {level(dut.n0)}, slip {level(dut.slip)}, trim {level(dut.trim)} at lock")
    band_read = await bench.read(address("BAND"))
    bench.check(band_read == table.named("band_override").place(1) | band_code,
                f"BAND reads 0x{band_read:02X} under override")

    # channel change 9.60 to 9.92 GHz
    await bench.write(address("CTRL"), ctrl(enable=1, chan=1))
    bench.check(await bench.wait_state("START", 3) is not None, "no START after the channel change")
    bench.check(level(dut.locked) == 0, "locked kept through the channel change")
    waited = await bench.wait_state("LOCKED", 2000)
    bench.check(waited is not None and level(dut.n0) == 1, f"channel 1: waited {waited}, n0 {level(dut.n0)}")

    # standby and wake
    await bench.write(address("CTRL"), ctrl(enable=1, chan=1, standby=1))
    bench.check(await bench.wait_state("STANDBY", 3) is not None, "no STANDBY")
    await bench.cycles(4)
    bench.check(level(dut.hold) == 1 and level(dut.en_vco) == 0 and level(dut.en_cp) == 0 and
                level(dut.en_bias) == 1 and level(dut.locked) == 0,
                f"hold {level(dut.hold)}, en_vco {level(dut.en_vco)}, en_cp {level(dut.en_cp)} in standby")
    await bench.write(address("CTRL"), ctrl(enable=1, chan=1))
    bench.check(await bench.wait_state("WAKE", 3) is not None, "no WAKE")
    waited = await bench.wait_state("LOCKED", 400)
    bench.check(waited is not None and level(dut.n0) == 1, f"no relock after wake, STATUS {await bench.status()}")

    # loss of lock, the lost flag and its clear
    dut.vi_low.value = 1
    bench.check(await bench.wait_state("ACQUIRE", 10) is not None, "no ACQUIRE after the loss of lock")
    state, flags = await bench.status()
    bench.check(flags == status(state, lost=1)[1] and level(dut.lost) == 1, f"flags {flags} after the loss")
    await bench.write(address("STATUS"), 0x00)
    await bench.write(address("STATUS"), 0xFF & ~table.named("lost").mask & ~table.named("cal_fail").mask)
    bench.check((await bench.status())[1] == status(state, lost=1)[1], "lost cleared by a write of 0")
    await bench.write(address("STATUS"), table.named("lost").mask)
    bench.check((await bench.status())[1] == 0 and level(dut.lost) == 0, "lost not cleared by a write of 1")

    # a failed acquisition, then recal
    waited = await bench.wait_state("FAIL", 900)
    bench.check(waited is not None and await bench.status() == status(FAIL, cal_fail=1) and level(dut.cal_fail),
                f"STATUS {await bench.status()} after the time-out")
    await bench.write(address("STATUS"), table.named("cal_fail").mask)
    bench.check(await bench.status() == status(FAIL), f"STATUS {await bench.status()} after the clear")
    dut.vi_low.value = 0
    await bench.write(address("CTRL"), ctrl(enable=1, chan=1, recal=1))
    bench.check(await bench.wait_state("START", 3) is not None, "no START after recal")
    ctrl_read = await bench.read(address("CTRL"))
    bench.check(ctrl_read == ctrl(enable=1, chan=1), f"CTRL reads 0x{ctrl_read:02X} after recal")
    bench.check(await bench.wait_state("LOCKED", 2000) is not None, "no lock after recal")

    # auto_recal restarts from START on a loss
    await bench.write(address("CTRL"), ctrl(enable=1, chan=1, auto_recal=1))
    dut.vi_low.value = 1
    bench.check(await bench.wait_state("START", 10) is not None, "no START on a loss with auto_recal")
    dut.vi_low.value = 0

    # disable, then enable clears lost
    await bench.write(address("CTRL"), 0x00)
    bench.check(await bench.wait_state("OFF", 3) is not None, "no OFF after disable")
    off = [level(getattr(dut, name)) for name in ("en_bias", "en_vco", "en_div", "en_cp", "en_out", "locked")]
    bench.check(not any(off), f"controls {off} in OFF")
    bench.check((await bench.status())[1] == status(0, lost=1)[1], "lost cleared before BIAS")
    await bench.write(address("CTRL"), ctrl(enable=1))
    bench.check(await bench.wait_state("BIAS", 3) is not None and (await bench.status())[1] == 0,
                f"STATUS {await bench.status()} in BIAS")
    bench.finish()
