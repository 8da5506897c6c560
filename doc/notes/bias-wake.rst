Bias: the RF group cut the master off at wake
==============================================

Seen
----

In standby the gate of the RF group (grf) was parked at vcc, and en_rf joined it
to the master gate g1 through xmp_rfon. In the bias wake deck (the bias cell and
its two level shifters, each output into a fixed voltage through 200 Ω, en_rf
raised after the core had settled; scratch deck ``bias_wake``, schematic) g1
rose from 1.667 V to 2.17 V at tt. The master, ictl, ihold and the cascode bias
gc were cut off for about 100 ns, and every RF current took the time below to
come within 1 % of its final value.

.. list-table::
   :header-rows: 1

   * - Corner
     - RF settling (ns)
     - ictl and ihold dip (%)
     - vref step (mV)
   * - tt
     - 679
     - 99.98
     - 6.6
   * - ss_125
     - 760
     - 99.92
     - 8.0
   * - ff_m40
     - 591
     - 99.99
     - 6.7

Cause
-----

The charge of the 50 unit gates on grf, parked at vcc, is shared onto g1, which
only the 20 µA of the master diode restores. That lifts g1 far enough to turn off
everything mirrored from it.

Fix
---

grf now sits on its own master (xmp_rfm, four units), which is always on and fed
from a cascoded unit copy of g1 through a long NMOS mirror, so g1 never sees the
RF group. The group is switched at its cascode gates instead: gcrf is pulled to
vcc in standby and joined to a separate cascode bias gcr (held by 15 pF) at
wake.

Turning the cascodes on takes the RF mirrors from triode into saturation, which
pulls grf down by about 50 mV. The master alone needed eight units to settle
that within 25 ns at ss_125 (0.83 % left at 25 ns), at 0.5 mW more in standby.
Instead, xmp_rfx (2.5 units) joins the master in standby only, so grf is parked
about 50 mV above its run value and the wake lands it there. Two and three units
of xmp_rfx bracketed the kick at every corner (+0.86 % and -0.93 % left at 25 ns
at ss_125), and 2.5 units leave less than 0.1 %.

The same deck now gives the figures below. Settling is counted from en_rf at
the 1.2 V control, so it includes the level shifter, and the RF currents keep
their values within 0.2 % of the old cell.

.. list-table::
   :header-rows: 1

   * - Corner
     - RF settling (ns)
     - ictl and ihold (%)
     - vref (mV)
   * - tt
     - 9.8
     - 0.002
     - 0.000
   * - ss_125
     - 3.3
     - 0.002
     - 0.000
   * - ff_m40
     - 11.1
     - 0.002
     - 0.000

The always-on master, its reference and the cascode bias draw 122 µA more from
vcc in standby (496 against 373 µA for the whole cell at tt, operating point),
about 0.3 mW. The restart bench repeats the deck at each corner and prints these
figures as settle_*_ns, wake_ictl_pct, wake_ihold_pct and wake_vref_mv.
