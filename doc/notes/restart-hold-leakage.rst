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

Open, in the VCO cell. The gate current falls steeply with the voltage across
the oxide, so less voltage on the varactor gates in standby, or a thicker
oxide, would cut it. Either changes how the varactor
bias settles at wake, so the restart bench must be rerun with it. The bench
prints hold_leakage_pa at each corner.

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
