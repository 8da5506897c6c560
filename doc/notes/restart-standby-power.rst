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

Every device of each 2/3 cell now runs from the cell's own rail vcr behind an
hv PMOS header (480 µm in div23_hs, 320 µm in div23_ls, l = 0.45 µm), which
en turns on through an inverter in the cell. divchain takes en from en_rf at
2.5 V. The gate node has an rhigh to vss (doc/notes/div-header-gate.rst) and
twenty clamps gated by enb hold the cell's nodes at vss in standby
(doc/notes/div-standby-transient.rst). The header drops 49 mV in run.

The standby split below comes from the power bench's standby deck (signoff
sim of bench power at tt on commit b33bbb2, schematic), averaged over its
last six reference cycles by the bench's own code.

.. list-table::
   :header-rows: 1

   * - Block
     - Standby (mW)
   * - bias
     - 1.239
   * - restart
     - 0.127
   * - cp_int
     - 0.104
   * - vi_mon
     - 0.070
   * - divider chain (four 2/3 cells)
     - 0.038
   * - vco
     - 0.032
   * - pfd
     - 0.029
   * - tspc_div4 (both)
     - 0.013
   * - mod_offset
     - 0.003

The analog total is 1.656 mW (1.310 mW from vcc, 0.346 mW from vdd), which
with the logic's estimate of 1.105 mW gives 2.76 mW against 3 mW. The bias
cell and the logic's clock in standby remain the largest shares.
