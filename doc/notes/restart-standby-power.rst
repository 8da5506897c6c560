Restart: standby power above 3 mW
==================================

Seen
----

The power bench reads standby_mw = 6.821 at tt against the 3 mW limit
(signoff sim of bench power at tt, schematic): 5.716 mW of analog power
(5.372 mW from vcc, 0.344 mW from vdd) and 1.105 mW estimated for the logic.
The restart bench had read 3.844 mW at tt at commit f4f7ef8 and 5.576 mW in
the CI run of commit 9a457f1, both without the logic. The bench splits the
standby power by block, each block's supply pin fed from its own source.

.. list-table::
   :header-rows: 1

   * - Block
     - Standby (mW)
   * - divider chain (four 2/3 cells)
     - 4.101
   * - bias
     - 1.239
   * - restart
     - 0.127
   * - cp_int
     - 0.104
   * - vi_mon
     - 0.070
   * - vco
     - 0.032
   * - pfd
     - 0.029
   * - tspc_div4 (both)
     - 0.013
   * - logic, estimate
     - 1.105

Cause
-----

Each 2/3 cell draws about 410 µA from vcc with its tails off: 144 µA through
xrs1 into the reset clamp, 50 µA in the vcu divider, 47 µA in each of the
frc and frcp dividers, and about 120 µA in the latch loads carried by the
emitter bleeds, whose gates sit on vcb, still biased in standby. These paths
came with the divider's DC paths in reset (doc/notes/div-op-cascode-base.rst).
The bias cell draws 1.24 mW against its 0.9 mW budget, mostly in its tail,
source and always-on RF master.

Fix
---

Open, with one recorded attempt in scratch copies at tt: the vcc ends of
xrs1, the vcu, frc and frcp dividers and the clock-bias diode of each cell
moved onto a local rail behind one sg13_hv_pmos header (w = 100 µm,
l = 0.45 µm) gated by en_rf at 2.5 V. The divider's standby power fell from
4.10 to about 0.02 mW, the rail settled within 6.2 ns of wake except the
first cell's AC-coupled clock bias (21.7 ns, against the 25 ns before the
restart edge), and the header dropped 23 mV in run. That puts standby near
2.7 mW with the logic. Gating clk80 to the search, lock detector and band
counter in standby would save about 0.7 mW more by the same estimate. The
header needs an enable port through divchain and synth, and every bench of
the loop must be rerun with it, so it is not yet in the cells.
