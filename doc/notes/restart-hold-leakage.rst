Restart: the held vi drifts through the integral varactors
===========================================================

Seen
----

With the dump buffer fed from ihold, po stays 7 mV above vi through standby, so
the hold switch no longer leaks nanoamperes. Yet the restart bench (signoff sim
of bench restart at commit f4f7ef8, schematic) fitted a rise of vi over its
100 µs standby, which hold_leakage_pa gives as the current into Ci in the table
below, against 30 pA at 125 °C.

.. list-table::
   :header-rows: 1

   * - Corner
     - hold_leakage_pa
   * - tt
     - 66.4
   * - ss_125
     - 35.9
   * - ff_m40
     - 391.1

Cause
-----

The six lv NMOS varactors of the integral path have vi on source, drain and body
and their gates on the bias taps at 0.85, 1.00 and 1.15 V, so about 0.26 to
0.56 V lies across their thin oxide for the whole standby. A DC deck of three
of them at vi = 0.59 V (``var_tt.sp``, tt, schematic) puts 33.6 pA of gate
current into vi, so 67 pA for all six, which is the drift seen. At ss_125 the
same three give 13.3 pA, and the hold switch another 23.5 pA with its 7 mV of
offset. At ff_m40 the taps sit at 0.89 to 1.21 V and vi at 0.57 V, and three
varactors give 169 pA (``var_ff2.sp``).

Fix
---

The six integral varactors are now thick-oxide hv NMOS (w = 19 um, l = 0.6 um,
ng = 10, rfmode = 1), whose gate current is zero in the kit's model. The hv
threshold lies about 0.30 V above the lv one, so the gate taps moved from
0.85, 1.00 and 1.15 V to 1.15, 1.30 and 1.45 V at tt (0.46, 0.52 and 0.58 vcc).
The proportional varactor keeps its lv devices on the 1.00 V tap, because vp is
not held. Standby and wake are unchanged, so the fix adds no kick at the
release.

The size was chosen from small-signal decks of one section (MIM capacitor,
20 kohm gate resistor and varactor at 10 GHz, schematic). Against the lv
sections on the old taps, the three hv sections together lie within 0.4 fF a
side from vi = 0.35 to 0.80 V at tt, 0.6 to 3.5 fF lower at ss_125 and 0.9 to
4.7 fF higher at ff_m40. Their gain dC/dvi is within 5 % of the lv one at tt.
At ss_125 and ff_m40 it differs by up to 22 %, at the ends of the vi range
where the gain is smallest. The hv channel is twice as long, so a section adds
10 to 60 % more loss than the lv one at the same capacitance.

The table gives model/blocks.hold_leakage with both cells (schematic, positive
current leaves vi), at vi = 0.44, 0.60 and 0.76 V.

.. list-table::
   :header-rows: 1

   * - Process and temperature
     - lv varactors
     - hv varactors
   * - tt, 27 C
     - +273.4, +64.1, -4.7 pA
     - +14.3, +1.3, -13.7 pA
   * - ss, 125 C
     - +61.1, +0.7, -22.1 pA
     - -4.2, -13.1, -23.8 pA
   * - ff, -40 C
     - +1026.0, +285.5, +28.0 pA
     - +38.8, +8.0, -24.6 pA
   * - tt, 125 C
     - +473.7, +106.7, -19.9 pA
     - +17.6, -10.0, -41.0 pA
   * - ff, 125 C
     - +2998.9, +859.9, +99.6 pA
     - +124.0, +18.1, -93.8 pA

Without the VCO the same decks read within 0.05 pA of the hv column at tt and
ff, 125 C, so the VCO's share is gone. What remains is the hold switch and
dump buffer of cp_int, whose offset changes sign over the vi range, and the
input gates of vi_mon (2 to 17 pA at 125 C). Near the held vi of the restart
bench (about 0.59 V) every corner is now within 30 pA. At 125 C on the tt and
ff processes, and at vi = 0.44 V on ff at -40 C, the remainder still exceeds
30 pA, and it lies in those two cells.

Share of the frequency error
----------------------------

With the dump node tracking vi at wake (restart-pump-wake.rst), the restart
bench at commit 1ef453c (schematic) gives the leakage below. Over the 100 µs of
standby it moves vi by the charge over 15 pF, which the integral gain of the
pump bench turns into frequency. The VCO cell's varactors carry most of it, so
the fix lies outside cp_int.

.. list-table::
   :header-rows: 1

   * - Corner
     - hold_leakage_pa
     - vi drift
     - Kvi (pump bench)
     - Frequency
     - freq_error_ppm
   * - tt
     - 66.55
     - +0.44 mV
     - 457.9 MHz/V
     - +20 ppm
     - +74.05
   * - ss_125
     - 6.24
     - +0.04 mV
     - 506.6 MHz/V
     - +2 ppm
     - +51.53
   * - ff_m40
     - 383.87
     - +2.56 mV
     - 393.9 MHz/V
     - +101 ppm
     - +205.04
