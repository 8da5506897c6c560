Logic: clk80 running through standby
====================================

1 Seen
------

The logic's power estimate read 1.46 mW locked and 1.10 mW in standby at tt
(python3 -m benches.logic_power at commit 8cbb3cb, yosys netlist on the
typical Liberty), because clk80 reached every flip-flop in every state.

2 Cause
-------

No block had a gated clock. In standby only the sequencer, the registers and
the synchronisers of early, vi_low, vi_high and wide have work to do.

3 Fix
-----

The band counter's clk80 side, the band search and the lock detector run on
clk80_gated from clock_gate.sv, a latch open while clk80 is low and an AND.
yosys maps the latch to sg13g2_dlhq_1. The gate shuts two clk80 cycles into
STANDBY, so these blocks first see their idle inputs and leave lock and loss
low, and it opens on the first WAKE cycle. The trim search stays on the free
clock, because a TRIM override written in standby must take effect at once
and the block holds only ten flip-flops. The Icarus reset test still finds no
unknown (reset_unknowns = 0 over 310 signals), and the relock case of the
logic bench checks that the gate's latch holds 0 in standby.

OpenSTA 3.1 crashes in report_power when a constant reaches the clock
network, whether by set_case_analysis on the latch output or the AND input or
by a tie on the gate. The standby estimate therefore moves the AND's clk80
input onto an undriven net, which leaves the gated flip-flops at the global
standby activity of 0.01.

The table below gives the estimates (python3 -m benches.logic_power, typical
Liberty, ideal clocks, no wires).

.. list-table::
   :header-rows: 1

   * - Netlist
     - Cells
     - Flip-flops
     - Locked (mW)
     - Standby (mW)
   * - commit 8cbb3cb, no gate
     - 1784
     - 292
     - 1.457
     - 1.105
   * - first cut: gate, separate WAKE window, gate not shut in the estimate
     - 2011
     - 318
     - 1.672
     - 1.291
   * - commit 254b546: gate, WAKE window on the ACQUIRE counters
     - 1802
     - 293
     - 1.530
     - 0.403

The locked figure rose by 0.07 mW with the gate and the WAKE window. The first
cut's own counters for the WAKE window cost 25 flip-flops and 0.14 mW locked,
which is why the window now shares the counters of ACQUIRE.
