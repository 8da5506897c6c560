Hold-node leakage of the integral pump
======================================

Seen
----

A DC deck of cp_int at ss_125 with hold = 1, en = 0 and vi held at 0.6 V by a
source (leak.sp) drew 5.5 nA from vi, and the pump side of the hold switch
(po) sat at 1.03 V instead of following vi. After the first fix it still drew
4.6 nA with po within 7 mV of vi. With icp_i off in standby, as the bias core
leaves it, the same deck drew 1.4 to 58 nA.

Cause
-----

The bootstrap switch was driven by NAND(hold, precharge) instead of the OR, so
po was never tied to the dump buffer. Once po followed vi, the remaining
current was the drain junction of the 80 um PMOS in the hold switch, reverse
biased from vdd by 0.54 V at 125 C (4.3 nA), and of the 2 um PMOS in the
buffer input selector (about 0.2 nA). In standby the dump buffer lost its
tail current with icp_i, so po was left to the junctions.

Fix
---

The bootstrap switch is driven by NOR(hold, precharge) and an inverter. The
hold PMOS sits in its own n-well tied to po, so both its junctions see only
the buffer offset. The input selector of the dump buffer is NMOS only. The
buffer now runs from ihold (40 uA from the bias core, on in standby) and has
two stages, so it tracks vi within 1.5 mV in standby.

The hand deck (cp_int alone, ss_125, en = 0, hold = 1, precharge = 0, ibias
open, 40 uA into ihold, schematic) gives the figures below. Positive current
leaves vi.

=========  ==============  =============  =============
vi         hold leakage    dump - vi      po - vi
=========  ==============  =============  =============
0.40 V     +4.3 pA         -0.52 mV       -0.51 mV
0.60 V     +12.4 pA        -0.46 mV       -0.45 mV
0.80 V     +29.1 pA        -1.50 mV       -1.50 mV
=========  ==============  =============  =============

Release of hold
---------------

Releasing hold closes the hold switch, and its channel and overlap charge
land on Ci. The first fix left 30 um of PMOS against 40 um of NMOS, and a
release at tt and vi = 0.6 V stepped vi by +0.84 mV (12.6 fC). The PMOS is now
45 um, so the two cancel at mid-range. In a deck of cp_int and the filter
(pumps enabled at 2 ns with up and dn idle, hold released at 300 ns, ideal
100 uA and 40 uA references, schematic), the step of vi measured 100 ns
after the release is given below.

=========  ==============  ==============
vi         tt              ss_125
=========  ==============  ==============
0.40 V     +1.03 mV        +0.65 mV
0.60 V     -0.19 mV        -0.29 mV
0.80 V     -0.09 mV        +0.23 mV
=========  ==============  ==============

Open
----

At Kvi = 460 MHz/V the step at 0.40 V is about 48 ppm, against 10 ppm at
restart, so the switch needs dummy devices or a smaller size near the bottom
of the range. In the same deck at vi = 0.80 V with the pump enabled and hold
still set, dump sat 61 mV (tt) and 87 mV (ss_125) above vi, although it
tracks within 1.5 mV in standby. The buffer input selector caused it
(pump-dump-offset.rst). Setting hold steps vi as well (pump-hold-entry.rst).
