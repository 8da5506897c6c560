VCO: steering start clamp and thick-oxide integral varactors taken out
======================================================================

Seen
----

A VCO with a steering start clamp and thick-oxide integral varactors (commits
20bc2e8 and 9508060) met both of its aims in its own checks, all schematic.

The clamp is one npn13G2 (Nx = 2) on the tail node with its collector on
coil_p and a dummy on coil_n. With start low its base is held near vcc, so it
takes the whole tail current, both core devices are off and the p half of the
coil carries a known current. When start rises the base drops to one Vbe and
the tank rings up from that state. Three wakes with different histories (5 ns
of standby after the operating point, 10 ns after a run, 3 ns after a run with
vi 16 mV higher) in an own deck of the VCO with its coil, bias cell, outbuf and
div23_hs load gave the following.

.. list-table::
   :header-rows: 1

   * - Corner
     - First two crossings after start
     - Wake 2 less wake 1
     - Wake 3 less wake 1
   * - tt
     - 217.1, 282.8 ps
     - 0.00 ps
     - up to -0.35 ps
   * - ss_125
     - 341.2, 413.1 ps
     - 0.00 ps
     - up to -0.31 ps
   * - ff_m40
     - 147.3, 207.2 ps
     - 0.00 ps
     - up to -0.30 ps

For about 3 ns after en rises the clamped tank still rang, up to 45, 8 and
370 mV peak to peak at tt, ss_125 and ff_m40, and it was quiet for the 20 ns
before the release.

The six integral varactors became sg13_hv_nmos (w = 19 um, l = 0.6 um,
ng = 10, rfmode = 1) on gate taps 0.30 V higher, and a fixed tank capacitor
of 285 fF took the old clamp's load. model/blocks.hold_leakage read, at vi =
0.44, 0.60 and 0.76 V:

.. list-table::
   :header-rows: 1

   * - Process, temperature
     - Thin oxide
     - Thick oxide
   * - tt, 125 C
     - +473.7, +106.7, -19.9 pA
     - +17.6, -10.0, -41.0 pA
   * - ss, 125 C
     - +61.1, +0.7, -22.1 pA
     - -4.2, -13.1, -23.8 pA
   * - ff, 125 C
     - +2998.9, +859.9, +99.6 pA
     - +124.0, +18.1, -93.8 pA
   * - tt, 27 C
     - +273.4, +64.1, -4.7 pA
     - +14.3, +1.3, -13.7 pA
   * - ff, -40 C
     - +1026.0, +285.5, +28.0 pA
     - +38.8, +8.0, -24.6 pA

What remains comes from cp_int's hold switch and dump buffer and vi_mon's
input gates. The vco bench met every row at tt (vi_9600 54.4 %, vi_9920 42.7 %,
overlap 46.1 %, miscount 0, lo_swing 584 mV, Kvi 484 MHz/V, Kvp 284 MHz/V) and
at ss_125 (30.2 %, 35.6 %, 43.7 %, 0, 428 mV, Kvi 524 MHz/V, Kvp 331 MHz/V).

In the whole-core decks of the first sign-off run with this VCO, the loop
bench's second preset deck at ss_125 found no operating point with KLU (dynamic
and true gmin stepping, source stepping and the transient operating point
failed, singular matrices at xs.xvco.bank0n and xs.ivco). The first preset deck,
which differed only in its .ic of vi (0.5650 against 0.5603 V), converged. With
the divider's standby header added as well, the vco bench's band_00_40 deck at
tt also failed.

Cause
-----

The decks fail in Newton, not in the circuit. Copied from that run, the
failing preset deck converged by dynamic gmin stepping on the sparse solver,
and each failing deck converged by dynamic gmin stepping with KLU once either
the VCO or the divider was the earlier one. Besides, the model bench had not
run on this VCO, whose varactor gain differs by up to 22 % at the ends of the
integral range at ss_125 and ff_m40. At the channel the vco bench at ss_125 read
Kvi 524 and Kvp 331 MHz/V with it, against 560 and 338 MHz/V with the
thin-oxide varactors (CI run of commit d535e2c), so the bandwidth, which had
0.32 MHz of margin at ss_125, would have moved down rather than up.

Fix
---

Both changes were taken out before sign-off, and every bench now reruns a deck
whose operating point KLU misses once on the sparse solver (benches/spice.py).
The clamp and the varactors go back in with a model bench run at every corner
beside them.
