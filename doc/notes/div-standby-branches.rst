2/3 cells: standby switch on the stateless branches
====================================================

Design
------

In standby each 2/3 cell drew about 410 µA from vcc in branches that hold no
state: xrs1 into the reset clamp, the vcu, frc and frcp dividers, and the
emitter bleeds, whose gates sat on a vcb that floated up to about 1.9 V once
ibias was gone. These branches now run from vcs, a rail behind one hv PMOS
switch (xmsw) that the cell's enable turns on. The latches, their loads, the
followers and the tails stay on vcc, so in operation the cell differs from
the one before only by the drop across the switch. The enable is en_rf_h,
the level-shifted divider enable that also switches the bias cell's RF group,
so the branches come on at wake entry, about 34 ns before the release.

The table lists the devices added to div23_hs and div23_ls.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Purpose
   * - xmenp, xmenn
     - hv PMOS 4/0.45 µm, hv NMOS 2/0.45 µm
     - inverter from en to the switch gate enb
   * - xmsw
     - hv PMOS 320/0.45 µm, 16 fingers
     - vcc to vcs, 7 mV drop at tt in operation
   * - xmsf
     - hv PMOS 0.3/40 µm, gate on en
     - holds vcb in standby with about 0.4 µA, off in operation

A resistor from enb to vcc was tried and taken out again
(doc/notes/div-switch-gate-op.rst). The figures below were taken with it in
place; it carries no current in standby and leaves the switch on in
operation.

In standby vcs, vcu, frc, frcp and sw sit within 6 mV of vss through their
own dividers and the clamp, and the feed holds vcb at 0.62 to 0.88 V, so the
bleeds, the frc cascodes and the clock bias of div23_hs together draw at most
the feed's current. The lv bias device xmcb then sees 0.62 to 0.88 V on its
drain instead of about 1.93 V.

In div23_hs the switch, the inverter and the feed are drawn under the bias
row, between the bank channel and a channel of their own, in one well with
four taps, in space the cell already had, so it keeps its 56 012 µm². It
passes DRC and LVS (``signoff run signoff/div23_hs.toml --only drc,lvs`` on
commit 0d9d3af), and the divhs bench on its extraction reads fmax 15.75 GHz
at tt against 11.5 GHz (signoff sim of bench divhs at tt on commit 0d9d3af,
128.6 CPU-seconds in eight runs).

Results
-------

Operating points of the chain with the bias cell, rst high and the clock
held, in standby (en low) and in operation (scratch decks, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - vcc current, bias and chain in standby (mA)
     - vcb in standby (V)
     - vcs drop in operation (mV)
   * - tt
     - 0.506 (2.136 before)
     - 0.776
     - 7.0
   * - ss_125
     - 0.455
     - 0.616
     - 9.2
   * - ff_m40
     - 0.579
     - 0.877
     - 5.7
   * - ss_125_bcs
     - 0.556
     - 0.616
     - 11.2
   * - ss_m40
     - 0.460
     - 0.857
     - 6.7

In operation the switch lowers vcb by 6.5 mV, vcu by 6.1 mV and frc by 4.8 mV
at tt. A wake deck of the chain with the bias currents ramped 2 to 5 ns after
en (scratch deck, ideal bias sources, schematic) settles frc, frcp, vcu, vcb
and sw of every cell within 1 mV in 6.7 to 9.2 ns after en at tt, ss_125,
ff_m40 and ss_m40, and the latch nodes within 16.5 ns, well inside the 34 ns
before the release. That time is set by the bias currents and not by the
switch.

The release of reset, which decides the restart edge (T1 of the design
review), is unchanged. The model bench's latency decks (model/blocks.py
restart_latency, band 12, vi 0.60 V, slip 1, schematic) were run on the cells
without the switch (commit ea6a288) and with it in all four cells, on the tt
corner at 27 °C and on the ss corner (1.14 V, 2.375 V) at -40 and 125 °C. The
table gives the first errors, each deck with its CPU time.

.. list-table::
   :header-rows: 1

   * - Deck
     - Without the switch (ps)
     - With the switch (ps)
     - CPU (s, without and with)
   * - tt, 27 °C, trim 16
     - -1065.764
     - -1065.734
     - 207.8, 236.8
   * - tt, 27 °C, trim 0
     - -1158.115
     - -1158.085
     - 211.4, 237.3
   * - ss, -40 °C, trim 16
     - -828.228
     - -828.210
     - 205.1, 259.8
   * - ss, 125 °C, trim 16
     - -962.715
     - -962.689
     - 153.3, 165.8
   * - ss, 125 °C, trim 0
     - -1092.801
     - -1092.775
     - 151.2, 141.2

The trim step is 5.772 ps a code at tt and 8.130 ps at 125 °C on the ss
process either way, and the drift from -40 to 125 °C at trim 16 on the ss
process is -134.49 ps without and -134.48 ps with the switch. Every edge moves
by less than 0.03 ps, so the restart edge follows the trim as before. The
temperature drift itself is the open T1 race, which the switch neither causes
nor mends.

Still open
----------

In standby the lv tail devices of div23_ls keep their drains at 1.19 to 1.49 V
and the followers' lv NMOS their drains at 1.79 to 1.99 V above vss, with
their gates at vss, as they did before the switch. Those nodes hang from the
previous cell's clock and from the followers, which stay on vcc, and they are
not changed here.

Taken out again
---------------

The switched cells are out of the design again, because with the cml2cmos
standby levels and the new cp_int, vi_mon and VCO in the same decks the
settle decks of the restart and power benches stopped as the divider entered
standby (doc/notes/restart-standby-power.rst, fourth attempt).
