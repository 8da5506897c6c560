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

Attempts
--------

Each 2/3 cell was given its own rail vcr behind an hv PMOS header (480 µm in
div23_hs, 320 µm in div23_ls, l = 0.45 µm), which en turns on through an
inverter in the cell, with an rhigh on the gate node
(doc/notes/div-header-gate.rst) and twenty clamps gated by enb that hold the
cell's nodes at vss in standby (doc/notes/div-standby-transient.rst). The
header drops 49 mV in run. It was tried three times.

.. list-table::
   :header-rows: 1

   * - Attempt
     - standby_mw at tt
     - Why it is not in the design
   * - header with the first-cycle offset cell (commit 056537a)
     - not run
     - the offset cell stopped the settle deck's operating point (doc/notes/div-mod-offset-op.rst)
   * - header and standby clamps, with the VCO's steering clamp (commit b33bbb2)
     - 2.761 (logic clock running in standby)
     - two whole decks found no operating point (doc/notes/div-header-gate.rst)
   * - header and standby clamps alone, clk80 gated in standby (commit 2b19a4f)
     - 2.077
     - the trim no longer moves the first fb edge after a restart (doc/notes/div-header-trim.rst)

The third attempt met every vco row at tt with the figures of the cells
without the header and read 2.077 mW in standby (signoff sim of benches vco
and power at tt on commit 2b19a4f, schematic): bias 1.239, restart 0.127,
cp_int 0.104, vi_mon 0.070, divider chain 0.039 and the logic's estimate
0.408 mW. The cells are back without the header, so the power bench reads
6.14 mW (signoff sim of bench power at tt on commit 93507fc, schematic), of
which the divider chain draws 4.10 mW.

Fourth attempt
--------------

The cells then switched only the branches that hold no state (reset feed,
vcu, frc and frcp dividers, clock bias), behind one hv PMOS in each cell that
the divider enable turns on, with the latches and loads left on vcc
(doc/notes/div-standby-branches.rst). The power bench's standby deck at tt
read 2.115 mW in all: analog 1.678 mW (bias 1.239, restart 0.134, cp_int
0.104, vi_mon 0.070, vco 0.050, pfd 0.029, divider chain 0.020) and the
logic's estimate 0.438 mW (signoff sim of bench power at tt on commit
a44da43, schematic, standby deck 217.5 CPU-seconds), and the restart edge
followed the trim within 0.03 ps.

It is out of the design again. In the CI run of .ci/run on commit dc3cc56,
with the cml2cmos standby levels (doc/notes/cml2cmos-standby-levels.rst) and
the thick-oxide integral varactors and narrow hold switch in the same cells,
the settle deck of the restart bench stopped at every corner and that of the
power bench at tt, each with "timestep too small" in a 2/3 cell's clock or
output pair 17.6 to 21.6 ns into the deck, as the divider enters standby.
Copies of those decks ran through with the old cml2cmos (tt, ff_m40), with the
old vco, cp_int and vi_mon together (tt, ff_m40), and with the old 2/3 cells,
divchain and synth at all three corners, but not with any one of vco, cp_int
or vi_mon taken back alone (scratch copies of the CI run's settle decks,
schematic). The failure therefore moves with small edits of the matrix, the
syndrome of a node that the switch leaves without a firm level while the
rail collapses. No cause was found in the time left, so the switched cells
wait for a standby entry that keeps every node of the switched branches
defined while vcs falls.
