# ------------------------------------------------------------------------------
# test_loop_flag.py    synth instance and phase flag of the loop bench
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches import loop
from benches.measure import MeasureError

PORTS_NOW = ("ref en_bias en_rf en_vco en_out en_cp hold precharge req t0 t1 t2 t3 t4 b0 b1 b2 b3 b4 n0 "
             "lo_p lo_n vp vi low high early fbclk clk80 vcc vdd vss").split()
PORTS_NEXT = ("ref en_bias en_rf en_vco en_out en_cp hold precharge req t0 t1 t2 t3 t4 b0 b1 b2 b3 b4 n0 k0 k1 k2 k3 k4 "
              "lo_p lo_n vp vi low high early wide fbclk clk80 vcc vdd vss").split()


def flag_run(high_cycles, cycles=42, step=5e-12):
    """Reference edges one period apart and a wide trace high through the given 1-based cycles."""
    reference = 2e-9 + loop.T_REF * np.arange(cycles)
    t = np.arange(0, reference[-1] + loop.T_REF, step)
    wide = np.zeros_like(t)
    for cycle in high_cycles:
        start = reference[cycle - 1]
        wide[(t >= start + 0.5e-9) & (t < start + 1.5e-9)] = 1.2
    return t, wide, reference


# ------------------------------------------------------------------------------
# Phase flag
# ------------------------------------------------------------------------------

def test_wide_cycles_counts_the_flagged_cycles_from_20_to_40():
    assert loop.wide_cycles(*flag_run([]), 0.6) == 0
    assert loop.wide_cycles(*flag_run([20, 27, 28, 40]), 0.6) == 4
    assert loop.wide_cycles(*flag_run([3, 19, 41]), 0.6) == 0


def test_wide_cycles_fails_on_a_short_or_garbled_trace():
    t, wide, reference = flag_run([25])
    with pytest.raises(MeasureError):
        loop.wide_cycles(t, wide, reference[:30], 0.6)
    with pytest.raises(MeasureError):
        loop.wide_cycles(t[: t.size // 2], wide[: t.size // 2], reference, 0.6)
    wide[100] = np.nan
    with pytest.raises(MeasureError):
        loop.wide_cycles(t, wide, reference, 0.6)


def test_flag_is_read_only_where_synth_has_the_port():
    t, wide, reference = flag_run([30])
    assert loop.flag_cycles({"t": t}, PORTS_NOW, reference, 0.6) is None
    assert loop.flag_cycles({"t": t, "wide": wide}, PORTS_NEXT, reference, 0.6) == 1
    with pytest.raises(MeasureError):
        loop.flag_cycles({"t": t}, PORTS_NEXT, reference, 0.6)


# ------------------------------------------------------------------------------
# Synth instance
# ------------------------------------------------------------------------------

def test_subckt_ports_joins_continuation_lines():
    text = "* top\n.subckt synth ref en_bias\n+ vp vi wide vcc vdd vss\nx1 a b c\n.ends synth\n"
    assert loop.subckt_ports(text, "synth") == ["ref", "en_bias", "vp", "vi", "wide", "vcc", "vdd", "vss"]
    with pytest.raises(MeasureError):
        loop.subckt_ports(text, "pfd")


def test_instance_follows_the_port_list_and_fails_on_an_unknown_port():
    nodes = PORTS_NEXT[:-1] + ["0"]
    assert loop.instance(PORTS_NEXT) == "xs " + " ".join(nodes[:14]) + "\n+ " + " ".join(nodes[14:]) + " synth"
    with pytest.raises(MeasureError):
        loop.instance(PORTS_NOW[:-3] + ["vtest", "vcc", "vdd", "vss"])


def test_deck_ties_the_slip_code_low_and_probes_wide():
    class Corner:
        vdd = 1.2

    deck = loop.body(Corner(), "closed", 12, 0.6, [1e-9, 4.125e-9], 10e-9, False, PORTS_NEXT)
    assert all(f"vk{bit} k{bit}_s 0 0" in deck for bit in range(5))
    assert "v(wide)" in deck.split("save", 1)[1].splitlines()[0]
    older = loop.body(Corner(), "closed", 12, 0.6, [1e-9, 4.125e-9], 10e-9, False, PORTS_NOW)
    assert "k0_s" not in older and "v(wide)" not in older
    assert "vn0 n0_s 0 1.2" in older
