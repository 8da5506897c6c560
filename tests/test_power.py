# ------------------------------------------------------------------------------
# test_power.py    supply meters and power over whole cycles
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches.measure import MeasureError
from benches.power import averaged, block_power, cycle_window, metered_synth
from benches.spice import ROOT, SimulationError

PERIOD = 1 / 320e6
VOLTAGES = {"vcc": 2.5, "vdd": 1.2}

CORE = """\
* two blocks and a divider
.subckt core in out vcc vdd vss
xamp in mid vcc vss amp gain=2
xdiv mid out
+ vdd vcc vss divider
xflt out vss filter   $ passive
.ends core
.subckt spare a vcc
xs a vcc amp
.ends spare
"""


# ------------------------------------------------------------------------------
# Whole cycles
# ------------------------------------------------------------------------------

def supply_trace(cycles=12, steps=400, offset=0.3e-9):
    """-30 mA of vcc with a ripple that averages out over a cycle, and a 2 pC
    spike each cycle in vdd on a -1.5 mA floor."""
    t = offset + np.linspace(0, cycles * PERIOD, cycles * steps + 1)
    phase = ((t - offset) / PERIOD) % 1.0
    vcc = -30e-3 + 5e-3 * np.sin(2 * np.pi * phase) + 4e-3 * (phase - 0.5)
    width = 0.1
    spike = np.where(phase < width, 1 - np.cos(2 * np.pi * phase / width), 0.0) * 2e-12 / (width * PERIOD)
    vdd = -1.5e-3 - spike
    edges = offset + PERIOD * np.arange(cycles + 1)
    return {"t": t, "i(vcc)": vcc, "i(vdd)": vdd}, edges


def test_mean_over_whole_cycles_has_the_known_value():
    trace, edges = supply_trace()
    window = cycle_window(edges, 4)
    assert window == pytest.approx((edges[-5], edges[-1]))
    means = averaged(trace, ["i(vcc)", "i(vdd)"], window)
    assert means["i(vcc)"] == pytest.approx(-30e-3, rel=1e-4)
    assert means["i(vdd)"] == pytest.approx(-1.5e-3 - 2e-12 / PERIOD, rel=1e-4)


def test_part_cycle_window_would_read_otherwise():
    trace, edges = supply_trace()
    means = averaged(trace, ["i(vcc)"], (edges[-5], edges[-1] - 0.3 * PERIOD))
    assert abs(means["i(vcc)"] + 30e-3) > 1e-4


def test_cycle_window_refuses_too_few_or_garbled_edges():
    _, edges = supply_trace()
    with pytest.raises(MeasureError):
        cycle_window(edges[:3], 4)
    with pytest.raises(MeasureError):
        cycle_window(edges, 0)
    garbled = edges.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasureError):
        cycle_window(garbled, 4)
    with pytest.raises(MeasureError):
        cycle_window(edges[::-1], 4)


def test_window_outside_the_trace_fails():
    trace, edges = supply_trace()
    with pytest.raises(MeasureError):
        averaged(trace, ["i(vcc)"], (edges[-5], edges[-1] + PERIOD))


# ------------------------------------------------------------------------------
# Supplies and blocks
# ------------------------------------------------------------------------------

NETS = [("vcc_x1", "x1", "amp", "vcc"), ("vcc_x2", "x2", "amp", "vcc"),
        ("vdd_x3", "x3", "pfd", "vdd"), ("vcc_x3", "x3", "pfd", "vcc")]


def test_blocks_add_repeated_cells_and_both_supplies():
    means = {"vcc_x1": -4e-3, "vcc_x2": -6e-3, "vdd_x3": -1e-3, "vcc_x3": -0.2e-3}
    blocks, supplies = block_power(means, NETS, VOLTAGES)
    assert blocks["amp"] == pytest.approx(25e-3)
    assert blocks["pfd"] == pytest.approx(1.2e-3 + 0.5e-3)
    assert supplies == pytest.approx({"vcc": 25.5e-3, "vdd": 1.2e-3})


def test_each_supply_is_counted_at_its_own_voltage():
    _, supplies = block_power({"vcc_x1": -30e-3, "vcc_x2": 0.0, "vcc_x3": 0.0, "vdd_x3": -2e-3}, NETS, VOLTAGES)
    assert sum(supplies.values()) == pytest.approx(77.4e-3)
    _, swapped = block_power({"vcc_x1": -2e-3, "vcc_x2": 0.0, "vcc_x3": 0.0, "vdd_x3": -30e-3}, NETS, VOLTAGES)
    assert sum(swapped.values()) == pytest.approx(41e-3)


def test_missing_or_garbled_supply_fails():
    means = {"vcc_x1": -4e-3, "vcc_x2": -6e-3, "vdd_x3": -1e-3, "vcc_x3": -0.2e-3}
    with pytest.raises(MeasureError):
        block_power({key: value for key, value in means.items() if key != "vdd_x3"}, NETS, VOLTAGES)
    with pytest.raises(MeasureError):
        block_power(means | {"vcc_x2": float("nan")}, NETS, VOLTAGES)
    with pytest.raises(MeasureError):
        block_power(means, NETS, {"vcc": 2.5, "vdd": 0.0})
    with pytest.raises(MeasureError):
        block_power(means, NETS[:2], VOLTAGES)


# ------------------------------------------------------------------------------
# Metered netlist
# ------------------------------------------------------------------------------

def test_each_supply_pin_gets_a_port_of_its_own():
    text, ports, nets = metered_synth(CORE, name="core", metered="core_metered")
    lines = text.splitlines()
    assert ports == ["in", "out", "vss", "vcc_xamp", "vcc_xdiv", "vdd_xdiv"]
    assert lines[0] == ".subckt core_metered " + " ".join(ports)
    assert lines[-1] == ".ends core_metered"
    assert "xamp in mid vcc_xamp vss amp gain=2" in lines
    assert "xdiv mid out vdd_xdiv vcc_xdiv vss divider" in lines
    assert "xflt out vss filter" in lines
    assert [(net, cell, supply) for net, _, cell, supply in nets] == [
        ("vcc_xamp", "amp", "vcc"), ("vcc_xdiv", "divider", "vcc"), ("vdd_xdiv", "divider", "vdd")]
    assert not any(line.startswith("xs ") for line in lines)
    assert not any(word in ("vcc", "vdd") for line in lines[1:] for word in line.split())


def test_netlist_that_cannot_be_metered_fails():
    with pytest.raises(SimulationError):
        metered_synth(CORE, name="other")
    with pytest.raises(SimulationError):
        metered_synth(CORE.replace(".ends core\n", ""), name="core")
    with pytest.raises(SimulationError):
        metered_synth(CORE.replace("xflt out vss filter", "rload out vdd 1k"), name="core")
    with pytest.raises(SimulationError):
        metered_synth(".subckt core a vcc vss\nxa a vcc vss amp\n.ends core\n", name="core")


def test_synthesizer_core_is_metered_block_by_block():
    text, ports, nets = metered_synth((ROOT / "circuits/synth.spice").read_text())
    cells = {(cell, supply) for _, _, cell, supply in nets}
    assert {("bias", "vcc"), ("bias", "vdd"), ("vco", "vcc"), ("divchain", "vcc"), ("outbuf", "vcc"),
            ("cml2cmos", "vdd"), ("pfd", "vdd"), ("cp_prop", "vdd"), ("cp_int", "vdd")} <= cells
    assert sum(1 for _, _, cell, _ in nets if cell == "lvlshift") == 8
    assert "vcc" not in ports and "vdd" not in ports and ports[-len(nets):] == [net for net, *_ in nets]
    assert not any(word in ("vcc", "vdd") for line in text.splitlines()[1:] for word in line.split())


# ------------------------------------------------------------------------------
# Standby entry
# ------------------------------------------------------------------------------

class Settled(Exception):
    pass


def test_standby_is_entered_in_the_sequencers_order(monkeypatch, tmp_path):
    import benches.power as power

    asked = []

    def order(rows, entering):
        asked.append((rows, entering))
        return ("levels", {"hold": [(0, 1)]})

    def settle_deck(corner, band, vi, entry):
        raise Settled((band, vi, entry))

    monkeypatch.setattr(power.wake_order, "simulate", lambda folder: "printed cycles")
    monkeypatch.setattr(power.wake_order, "cycles", lambda text: [text])
    monkeypatch.setattr(power.wake_order, "order", order)
    monkeypatch.setattr(power.restart, "settle_deck", settle_deck)
    corner = type("Corner", (), {"folder": tmp_path})()
    with pytest.raises(Settled) as settled:
        power.standby(corner, 12, 0.6)
    assert settled.value.args[0] == (12, 0.6, ("levels", {"hold": [(0, 1)]}))
    assert asked == [(["printed cycles"], True)]
