cml2cmos: floating follower emitters stop the standby transient at 125 °C
=========================================================================

Seen
----

The restart bench at ss_125 stopped 17.8 µs into its standby deck. ngspice
reported that the temperature limiting function received NaN, then a time step
too small at cml2cmos's input HBT xs.xcml.xqfn (signoff sim of bench restart at
ss_125 on commit ea6a288, schematic). The settle deck of the same run ended
standby with fp and sp at 1.98 V, fn and sn at 1.99 V, and the comparator's
ca, ct and cb near 1.0 V.

Cause
-----

In standby icml stops and the divider's tails are off, so the cell's inputs
(fb_p, fb_n) sit at vcc. The follower sinks and the comparator tail are mirrors
of icml and are off too, so the followers' emitters had no path but the
leakage of the off sinks. With the base at vcc the emitter rose to about 2 V
on picoamperes, where the HBT's self-heating node became undefined once gmin
was lowered to 1e-15 for the hold drift. The same levels put 2 V across the
thin-oxide sinks and on the comparator's input gates.

Fix
---

The cell detects that icml is off from a copy of it and makes its own standby
controls, so its ports are unchanged. The devices below are added, and the
level-shift resistor is shortened to 4.7 kΩ so that sp and sn keep their run
levels with the switch in series.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Purpose
   * - xmdet, lv NMOS
     - 1 µm / 0.5 µm
     - copy of icml, pulls park low in run
   * - xmdc, hv NMOS
     - 2 µm / 0.45 µm
     - cascode, keeps vcc off xmdet
   * - xrpk, xrrn, rhigh
     - 0.5 µm / 74 µm (200 kΩ)
     - park to vcc, run to vss
   * - xmrn, hv PMOS
     - 1 µm / 0.45 µm
     - run at vcc while park is low
   * - xmsp, xmsn, hv NMOS
     - 4 µm / 0.45 µm
     - level-shift switches, open in standby
   * - xmbp, xmbn, hv NMOS
     - 0.3 µm / 10 µm
     - emitter bleeds, on in standby
   * - xmkp, xmkn, xmkt, hv NMOS
     - 0.3 µm / 0.45 µm
     - sp, sn and ct to vss in standby

In standby fp and fn sit near 1.8 V on the bleeds, sp, sn, ct and run at vss
and park at vcc, so thin-oxide devices see at most vdd. In run park sits at
0.06 to 0.1 V and run at vcc, and the two 200 kΩ resistors draw about 24 µA
from vcc.

With the fix the restart bench ran through at ss_125, its standby deck in
352 CPU-seconds, and met bias_wake, hold_leakage (8.49 pA) and restart_repeat
(-0.02 ps) there (signoff sim of bench restart at ss_125 on commit ba2be34,
schematic). The vco bench's divider operating point, the one deck of that bench
that holds cml2cmos, converged by dynamic gmin stepping at all three corners,
as with the old cell (scratch runs of vco.divider_op). The pump bench holds no
instance of the cell.

A PMOS switch on the emitter side, with its well tied to the emitter, first
took the place of the NMOS switches. Its well capacitance on fp slowed the
falling edge and added 60 ps to the delay at every corner. The NMOS switch on
the comparator side loads sp and sn with its source junction instead, and
was sized for the smallest delay that keeps the level shift within 0.05 V of
the old one at tt. The table below gives the cell alone, driven by a 300 mV
CML square wave at 320 MHz through 50 Ω with 100 µA into ibias (scratch deck,
schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay, rising and falling (ps), before
     - After
     - sp at the low input (V), before
     - After
   * - tt
     - 215.8, 185.8
     - 224.4, 195.3
     - 0.78
     - 0.82
   * - ss_125
     - 283.4, 260.7
     - 281.3, 266.4
     - 0.70
     - 0.69
   * - ff_m40
     - 179.6, 140.4
     - 199.3, 153.9
     - 0.89
     - 0.95
