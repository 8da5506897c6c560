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

The hold switch stays in thin oxide and is narrowed until its gate current fits
the budget with the rest of the node: xhn 10 um and xhp 7 um, both 0.13 um
long. The ratio of the two widths trades the set step against the release
step, as it did at 40 um. The input selector of the dump buffer (xmn 4 um,
xmp 8 um, xmrn 4 um) is thick oxide, 0.45 um long. It drives only the gate of
the buffer's input device, so its resistance of tens of kilohms at mid-range
does no harm. vi_mon's input pairs are 0.5 um long instead of 1 um, which
halves their gate area. Their thresholds at tt stay at 0.441 and 0.759 V (DC
sweep of vi_mon alone, scratch deck).

The switch was first narrowed to 6 and 3.5 um, which met the leakage with more
margin (+20.3, -1.4 and -21.1 pA on the ff process). It measures 0.2 to
1.7 kohm over the integral range, and the pump bench's current sweep, which
holds vi with a source so that the whole pump current crosses the switch, read
an up current falling by 19.4 % over the range at ss_125 against the 10 % of
pump_range, and a mismatch of -7.4 % at mid-range (benches.pump.pump_currents
in a scratch bench on commit ae5c550, schematic). The table below gives the
up current's change over the range at ss_125 for each width tried, with the
widths edited into the same netlist. The mismatch is nominal, at mid-range.

.. list-table::
   :header-rows: 1

   * - xhn, xhp
     - Up current change
     - Mismatch
   * - 40, 38 um (first cut)
     - 1.36 %
     - -0.09 %
   * - 16, 12 um
     - 1.81 %
     - -0.06 %
   * - 10, 7 um (kept)
     - 5.62 %
     - -0.28 %
   * - 10, 5.5 um
     - 9.82 %
     - -0.76 %
   * - 8, 5.5 um
     - 9.60 %
     - -0.93 %
   * - 6, 3.5 um
     - 19.43 %
     - -7.39 %

At tt and ff_m40 the kept switch moves the up current by 0.70 and 0.26 % (same
scratch bench, commit 2eb768c). The kept switch measures, at 0.4, 0.5, 0.6,
0.7 and 0.8 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - xhn 10 um, xhp 7 um
   * - tt
     - 155, 244, 416, 606, 543 ohm
   * - ss_125
     - 245, 415, 732, 870, 692 ohm
   * - ff_m40
     - 108, 151, 224, 331, 380 ohm

4 Results
---------

The leakage of the held node is given below (model/blocks.hold_leakage in a
scratch bench on commit 2eb768c, schematic). Positive current flows into vi.

.. list-table::
   :header-rows: 1

   * - Process, 125 C
     - vi = 0.44 V
     - vi = 0.60 V
     - vi = 0.76 V
   * - tt
     - +2.10 pA
     - -4.61 pA
     - -11.48 pA
   * - ss
     - -2.29 pA
     - -4.45 pA
     - -6.86 pA
   * - ff
     - +27.58 pA
     - +0.52 pA
     - -25.66 pA

On the ff process the margin is about 2 pA. Most of what remains is the gate
overlap of the thin-oxide hold switch, which a thick-oxide device cannot
replace at this gate drive.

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
     - -0.288 mV
     - +0.200 mV
     - -0.088 mV
   * - ss_125
     - -0.223 mV
     - +0.156 mV
     - -0.067 mV
   * - ff_m40
     - -0.384 mV
     - +0.447 mV
     - +0.063 mV

The two steps are about as large as with the 40 um switch, because a good part
of each comes from the dump buffer and not from the switch. Its input node
swings by up to 23 mV while the pumps stop and wake, and dump is still about
30 mV below vi when hold is released. A buffer that settles within the 15 ns
before the release would shrink both steps.

The restart bench at tt gives the figures below (signoff sim of bench restart
at tt on commit 2eb768c, schematic, 33.3 minutes and 32.7 CPU-minutes on a
shared machine), beside those of the CI run of commit 12ee2a4.

.. list-table::
   :header-rows: 1

   * - Figure
     - Commit 12ee2a4
     - Commit 2eb768c
   * - freq_error_ppm
     - +10.18
     - -1.81
   * - hold_leakage_pa
     - 65.13
     - -0.76
   * - vi_step_mv
     -
     - -0.0289
   * - vi_release_mv
     -
     - +0.2140
   * - dump_offset_mv
     -
     - -30.30
   * - wake_drift_ppm_per_ns
     -
     - -50.11
   * - standby_power_mw
     -
     - 5.605

model/bench.py takes a wake drift of -44.85 ppm/ns at tt from an earlier run of
the restart bench with the thin-oxide varactors, so its table must follow.
ss_125 and ff_m40 were not run on the restart bench.

The vco bench at tt met every row with the thick-oxide varactors (signoff sim
of bench vco at tt on commit 559f11a, schematic, 20.2 CPU-minutes): coverage
54.42 % at 9.60 GHz and 42.73 % at 9.92 GHz, band_overlap 46.12 %,
divider_range 0, lo_swing 583.7 mV, Kvi 483.6 MHz/V and Kvp 284.0 MHz/V.
ss_125 and ff_m40 were not run on the vco bench.

5 Open
------

The narrow switch costs static offset. The pump bench at tt (signoff sim of
bench pump at tt on commit 2eb768c, schematic, 9.7 CPU-minutes) met spur
(-55.97 dBc), pump_range (0.703 %) and pump_mismatch (2.25 %, 3 sigma of 10
samples), and read static_offset_worst_ps = 12.178 at -3 % (8.815 ps at 0 %,
5.490 ps at +3 %), against +9.45 ps in the CI run of commit d077948. The same
two lock decks at -3 % with xhn and xhp widened back to 40 and 38 um read
9.578 ps (scratch bench on commit 2eb768c with the widths edited), so the
switch adds about 2.6 ps. The pump bench's Kvi reads 416.1 MHz/V at tt, against
457.9 MHz/V with the thin-oxide varactors (restart-hold-leakage.rst).

A switch that both leaks little and passes the pump current needs more gate
drive than vdd gives, for example a thick-oxide NMOS whose gate swings to vcc,
with a dummy that cancels its charge.
