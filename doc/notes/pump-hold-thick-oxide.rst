Held vi: thick-oxide varactors, a narrow hold switch and a thick-oxide selector
================================================================================

1 Seen
------

With the VCO's integral varactors back in thick oxide (sg13_hv_nmos, w = 19 um,
l = 0.6 um, ng = 10, on taps 0.30 V higher, as in commit 20bc2e8), the VCO no
longer loads the held vi node. What remained was gate tunnelling in thin oxide
in cp_int and vi_mon. The table below gives the current of each block into vi
at 125 C on each process with vi at 0.44, 0.60 and 0.76 V. It comes from
operating points of model/blocks.hold_leakage's deck with a zero-volt source in
series with each block's vi pin and with each terminal of the devices on vi
(scratch bench on commit 65e9d8b, schematic). Positive current flows into vi.

.. list-table::
   :header-rows: 1

   * - Process, 125 C
     - Whole node
     - cp_int
     - vi_mon
   * - tt
     - +13.1, -12.8, -42.5 pA
     - +12.2, -10.7, -36.9 pA
     - +0.9, -2.1, -5.6 pA
   * - ss
     - -5.0, -13.5, -23.7 pA
     - -5.0, -12.7, -21.8 pA
     - +0.1, -0.8, -1.9 pA
   * - ff
     - +104.1, +4.5, -102.3 pA
     - +97.0, +9.4, -84.9 pA
     - +7.1, -4.9, -17.4 pA

On the ff process the terminal currents put almost all of cp_int's share in the
gates. xhn (gate at 0 V in hold) draws 140 pA into its gate at vi = 0.76 V,
half of it from vi. xhp (gate at vdd) sends 215 pA out of its gate at
vi = 0.44 V, half of it into vi. The input selector of the dump buffer, whose
channel is on in hold, puts another 20 to 47 pA through its gates. In vi_mon
the current is the gate current of the two input devices on vi.

2 Attempts
----------

A thick-oxide hold switch was tried first. With its gates driven between vss
and vdd as before, an sg13_hv_nmos and sg13_hv_pmos of 80 um by 0.45 um in
parallel measure, at 0.4, 0.5, 0.6, 0.7 and 0.8 V (operating points at each
corner's own temperature, scratch deck):

.. list-table::
   :header-rows: 1

   * - Corner
     - Thin oxide, 40 and 38 um
     - Thick oxide, 80 and 80 um
   * - tt
     - 39, 59, 93, 119, 101 ohm
     - 507, 3232, 3491, 1203, 635 ohm
   * - ss_125
     - 61, 99, 157, 165, 128 ohm
     - 1474, 4544, 2196, 1082, 671 ohm
   * - ff_m40
     - 27, 37, 52, 69, 72 ohm
     - 167, 514, 2368, 986, 508 ohm

Both thick devices are near their threshold at mid-range. The switch also
stepped vi badly in the model's hold deck (model/blocks.hold_steps at tt,
vi = 0.60 V). The hv PMOS has its well on po, and the fall of its gate at the
release coupled through the well into po and vi, which gave a release step of
-3.48 mV (set step -0.68 mV). Two dummies on po, an hv PMOS driven by holdb and
an hv NMOS driven by holdp, each the size of its partner, cancel that charge.
With xhp widened to 120 um the set step was -0.07 mV, but the release step was
still -0.91 mV. The dump buffer sits about 30 mV below vi 15 ns after the
wake, when hold is released, and po then carried about 0.5 pF, as the step
implies. The thick-oxide
switch was therefore not kept.

A thick-oxide input pair for vi_mon does not fit the 1.2 V supply. An
sg13_hv_nmos of 8 um by 1 um needs 0.65 to 0.71 V of Vgs at 5 uA, and an
sg13_hv_pmos with its gate at 0.44 V needs its source above vdd. With an hv
NMOS pair of 8 um or 40 um the low comparator's tail node falls to 0.05 to
10 mV at vi = 0.44 V and the tail carries 5 to 640 nA instead of 6.9 to 8.2 uA, so
the thresholds hold at DC but the comparator is slow.

3 Fix
-----

The hold switch stays in thin oxide and is narrowed so that its gate current
fits the budget: xhn 6 um and xhp 3.5 um, both 0.13 um long. The ratio of the
two widths trades the set step against the release step, as it did at 40 um.
The input selector of the dump buffer (xmn 4 um, xmp 8 um, xmrn 4 um) is thick
oxide, 0.45 um long. It drives only the gate of the buffer's input device, so
its resistance of tens of kilohms at mid-range does no harm. vi_mon's input
pairs are 0.5 um long instead of 1 um, which halves their gate area. Their
thresholds at tt stay at 0.441 and 0.759 V (DC sweep of vi_mon alone).

The narrow switch measures 0.2 to 1.7 kohm over the integral range, against 27
to 165 ohm before (table below, same scratch deck). The pump's pulses therefore
move po further before they reach vi. The pump bench checks the effect on the
static offset and the mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - xhn 6 um, xhp 3.5 um at 0.4, 0.5, 0.6, 0.7 and 0.8 V
   * - tt
     - 279, 454, 818, 1227, 1075 ohm
   * - ss_125
     - 446, 789, 1477, 1744, 1368 ohm
   * - ff_m40
     - 191, 275, 425, 657, 760 ohm

4 Results
---------

The leakage of the held node is given below (model/blocks.hold_leakage, scratch
bench on commit ae5c550, schematic). Positive current flows into vi.

.. list-table::
   :header-rows: 1

   * - Process, 125 C
     - vi = 0.44 V
     - vi = 0.60 V
     - vi = 0.76 V
   * - tt
     - +1.28 pA
     - -3.81 pA
     - -8.87 pA
   * - ss
     - -1.60 pA
     - -3.16 pA
     - -4.87 pA
   * - ff
     - +20.26 pA
     - -1.39 pA
     - -21.09 pA

The model's hold deck gives the steps below at vi = 0.60 V (model/blocks.hold_steps,
same commit, schematic). The set step includes the drift of vi through
standby, which follows the dump node's transients at standby entry and wake.

.. list-table::
   :header-rows: 1

   * - Corner
     - Set step
     - Release step
     - Net step
   * - tt
     - -0.243 mV
     - +0.136 mV
     - -0.107 mV
   * - ss_125
     - -0.183 mV
     - +0.108 mV
     - -0.075 mV
   * - ff_m40
     - -0.328 mV
     - +0.351 mV
     - +0.023 mV

The two steps are about as large as with the 40 um switch, because a good part
of each comes from the dump buffer and not from the switch. Its input node
swings by up to 23 mV while the pumps stop and wake, and dump is still about
30 mV below vi when hold is released. A buffer that settles within the 15 ns before
the release would shrink both steps.
