Divider cell: Vce above 1.6 V in the first cut of the reset
==========================================================

Seen
----

The first div23_hs cut had npn mirror tails, a forcing transistor in each
latch with its collector on q_p and its emitter on the tail, a vref made by an
npn mirror into a resistor from vcc, and the reset level frc pulled down by an
npn source. It divided by 2 and 3 at tt, but a Vce scan of every HBT over a
10 GHz transient (hand deck vce_div23_hs, schematic) gave 2.42 V on the vref
mirror, 1.93 V on the frc pull-down and 1.89 V on the forcing transistors at
ff_m40, and 2.07 V on the vref mirror at ss_125.

Cause
-----

Any HBT with its emitter near ground or on the tail (0.75 V) and its collector
near vcc spans more than 1.6 V. The forcing transistor, the mirror that set
vref and the frc pull-down all had that shape.

Fix
---

The tails became lv NMOS mirrors, so the tail can sit at 0.4 V and the clock
pair's bias came down to vcc - Vbe - 0.35 V. The forcing transistor now
reaches q_p through a cascode with its base at vcc, so it is two levels like
the latch. vref became the common mode of q2 through two 10 kohm resistors,
with no current source. The frc pull-down got a cascode with its base on the
clock bias, and frc is a divider held at 0.76 vcc. A second cut with the
clock bias at vcc - Vbe - 0.45 V still gave 1.63 V on the clock pair at
ff_m40 with the clock standing at its crossing, and 0.35 V brought it to
1.52 V. The same scan then gave at most 1.52 V at ff_m40 and 1.40 V at
ss_125.

In the whole chain the scan (hand deck ff_final, schematic) then showed
1.61 V on the frc cascodes of cells 2 to 4 just after rst fell, while frc was
still high and the source below had turned on. frc in reset went from
0.78 vcc to 0.76 vcc, and the largest Vce in the chain and cml2cmos became
1.53 V at ff_m40.
