Integral pump: dump node stuck above vi near vi = 0.8 V
=======================================================

Seen
----

In the release deck of pump-hold-leakage.rst (cp_int and the filter, ideal
100 uA and 40 uA references, schematic) at vi = 0.80 V, with the pump enabled
and hold still set, dump sat 61 mV (tt) and 87 mV (ss_125) above vi, although
the dump buffer tracks vi within 1.5 mV in standby.

A DC operating point of the same cell with en = 1 and hold = 1 put dump only
0.56 mV below vi at 0.80 V, so the offset is not static. A hand deck of the bias
cell, cp_int and the filter woken from standby at vi = 0.80 V (``off_tr``,
first-cut cp_int, schematic) shows it forming, as given in the table below.

.. list-table::
   :header-rows: 1

   * - Time after wake
     - dump - vi, tt
     - bin - vi, tt
     - dump - vi, ss_125
     - bin - vi, ss_125
   * - 20 ns
     - -188.9 mV
     - -93.3 mV
     - -117.2 mV
     - -65.5 mV
   * - 100 ns
     - +148.8 mV
     - +166.3 mV
     - +45.6 mV
     - +117.5 mV
   * - 200 ns
     - +145.6 mV
     - +147.0 mV
     - +96.6 mV
     - +141.2 mV
   * - 390 ns
     - +45.8 mV
     - +43.9 mV
     - +94.8 mV
     - +125.9 mV

Cause
-----

The buffer input bin reached vi through an NMOS pass device alone, with its
gate at vdd. Near vi = 0.8 V its gate-source voltage is 0.4 V (0.34 V at
ss_125) with the body effect on top, so it runs in weak inversion. When the
wake disturbs dump, the buffer's tail and first-stage output swing, and the gate
capacitance of the input device xa2 kicks bin by about 100 mV. The pass device
then returns bin to vi over microseconds, and dump follows bin. At vi = 0.6 V
the same kick decays within nanoseconds.

Fix
---

A PMOS (xmp, 2 um, gate on precharge) now sits in parallel with the NMOS, so
the selector is a pass gate that conducts well over the whole range. Its n-well
is tied to bin, so both of its junctions see only the bin - vi difference and
it adds no junction leakage to the hold node, which is why the selector had
been left NMOS only (pump-hold-leakage.rst).

The same deck with the committed cell (commit 1ef453c), woken at vi = 0.80 V,
gives the figures below, with the PMOS of the selector and without it. bin
now stays within 1 mV of vi, and dump follows the buffer's own recovery.

.. list-table::
   :header-rows: 1

   * - Time after wake
     - bin - vi, tt
     - bin - vi, tt, NMOS only
     - bin - vi, ss_125
     - bin - vi, ss_125, NMOS only
   * - 20 ns
     - +0.97 mV
     - -49.1 mV
     - +0.71 mV
     - -71.0 mV
   * - 50 ns
     - -0.05 mV
     - -5.8 mV
     - +0.02 mV
     - -34.0 mV
   * - 100 ns
     - 0.00 mV
     - -1.3 mV
     - 0.00 mV
     - -18.6 mV
