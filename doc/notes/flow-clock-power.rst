Flow: clock tree power of the routed logic
==========================================

Seen
----

The logic's power in the power bench is an estimate on the yosys netlist with
ideal clocks and no wires (benches/logic_power.py), 1.53 mW locked at tt. The
routed netlist of the stock flow (6_final.v with its 6_final.spef) read 2.87 mW
in the same conditions: OpenSTA's report_power on the typical Liberty, clk80
and fbclk at 12.5 ns with propagated clocks, 0.1 toggles a cycle on every other
net. Its clock tree alone drew 1.28 mW, because the tree builder took
sg13g2_buf_16 for the root and every leaf buffer (78 of them).

Cause
-----

With no CTS_BUF_LIST the tree builder picks the strongest buffer of the
library. The leaves carry eight sinks at most (CTS_CLUSTER_SIZE, from
Liberty's fanout limit of 8), which a much smaller buffer drives, and at
80 MHz the input capacitance of the large buffers dominates the clock power.

Fix
---

flow/config.mk limits the tree to sg13g2_buf_2 and sg13g2_buf_4. The table
below gives the three runs of the flow (python3 -m benches.flow, the flow's own
slow and fast corners for slack, the typical Liberty for power, locked).

.. list-table::
   :header-rows: 1

   * - CTS_BUF_LIST
     - Clock buffers
     - Clock (mW)
     - Logic (mW)
     - Setup slack (ns)
     - Hold slack (ns)
   * - not set
     - 78 sg13g2_buf_16
     - 1.285
     - 2.865
     - 4.7181
     - 0.0933
   * - sg13g2_buf_2 to sg13g2_buf_8
     - 77 sg13g2_buf_8
     - 0.752
     - 2.330
     - 4.6801
     - 0.0836
   * - sg13g2_buf_2 and sg13g2_buf_4
     - 76 sg13g2_buf_4
     - 0.479
     - 2.053
     - 4.4440
     - 0.0913

The routed logic still reads 0.52 mW above the estimate, mostly the clock tree,
which the estimate leaves out. The standby figure of the routed netlist is not
measured, because OpenSTA 3.1 crashes in report_power with the clock gate's
latch held at 0 by set_case_analysis, and the estimate's way around that (the
gate's clock input moved onto an undriven net) does not find the gate once the
tree has renamed its clock nets.
