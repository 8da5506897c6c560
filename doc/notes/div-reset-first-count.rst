Divider chain: a whole first count stops the operating point
============================================================

Seen
----

The latency deck of the model bench (model/blocks.py, trim 16, offset 0)
reads a first error of -1108.5 ps at tt and 27 °C on the chain as it was
(scratch deck on commit 8cbb3cb, schematic). The first fb edge comes 2.016 ns
after start rises, or 20.0 VCO periods. A probe of the same deck shows where
the time goes.

.. list-table::
   :header-rows: 1

   * - Event after start rises (tt)
     - Time (ps)
   * - div_rst falls through 0.6 V
     - 61
   * - sw of div23_hs reaches 0.9 V
     - 200
   * - frc crosses its midpoint (cells 1, 2 and 4)
     - 442 to 477
   * - first q1 edge of div23_hs
     - 465
   * - first fb edge of cml2cmos
     - 2016

The chain leaves an all-zero reset twelve VCO periods before its first fb
edge, and the swallows of that output cycle come four periods after the fb
edge, so neither a reset state on the normal cycle nor the first-cycle offset
can bring the first edge to about one VCO period late.

Cause
-----

A logic model of the four cells (latches L1 to L4, each transparent on its
own clock phase) was run from every reset state of L1 to L3 in every cell,
with L4 either held at 0 or set to p in reset, for N = 30 and 31, offsets 0
to 3 and both VCO phases at the release. Every state in which the first count
follows p holds L3 of the last cell at 1, and the lowest such count is 27 VCO
periods (N = 31) and 26 (N = 30). One of them is the same in every cell:
q1 = q2 = 0, mout = 1 and q4 = p. The chain then takes the first cycle's swallows from p while in
reset, fb is high in reset, and p may change anywhere from the first falling
fb edge to 20 VCO periods after it.

With a count of 27 the first error is the count less N plus the time from
start to the first counted edge and the chain and converter delay. At the
measured 8.0 periods that puts the edge about 400 ps late at tt, past the
reach of the offset and the trim. Most of the 8.0 periods is the release of
frc (about 400 ps after div_rst), so frc must be released within about
100 ps for the edge to land one period late.

Attempt
-------

The cells were given that reset state: the L3 forcing cascode on mout_n, a
second forcing pair on L4 (from frc, onto q4n, overruled by frcp while p is
0), frcp driven from p alone through a diode of its own, and 40 fF from rst
to frc to drop frc on the rst edge. The first-cycle offset cell mod_offset
clears its flag on the first low fb after rst falls, for a chain that holds
fb high in reset.

The chain alone with cml2cmos and bench bias sources found its operating
point in reset by true gmin stepping at tt. The latency deck found none at
tt, ss_125 and ff_m40 (dynamic and true gmin stepping, source stepping and
the transient operating point all failed, the last at the bias cell's core
transistor). Operating points of the same deck, one change at a time, narrowed
it to L3 set in reset in div23_ls.

.. list-table::
   :header-rows: 1

   * - Latency deck at tt, operating point only
     - Result
   * - cells as they were
     - converges
   * - every change above but L3 of div23_ls at 0
     - converges
   * - L3 set in div23_hs only
     - converges
   * - L3 set in div23_ls, any one of cells 2 to 4
     - fails
   * - L3 of div23_ls set, min links cut, cml2cmos, PFD and tspc_div4 removed
     - fails
   * - L3 of div23_ls set, bench bias sources in place of the bias cell
     - fails
   * - L3 of div23_ls set, its frc 0.1 V higher or its forcing pair Nx = 4
     - fails
   * - L3 of div23_ls set, L2 and L3 set (q2 = 1, mout = 1)
     - fails
   * - L3 of div23_ls set, xqd31 or either pair of L3 removed
     - converges

Fix
---

Open. The reset state was taken back to all zero, so the offset has no effect
yet, and the standby header stays in the cells. A deck that finds this
operating point unaided with L3 of div23_ls set in reset is needed before the
reset state, the frc kick and the offset can be checked on transistors.
