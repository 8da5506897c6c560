VCO: varactor bias taps held through the wake
=============================================

1 Seen
------

With the thick-oxide integral varactors on taps vg145, vg130 and vg115, the
VCO still ran fast for hundreds of nanoseconds after a release. The scratch
tail deck, as model/blocks.tail_deck builds it (tt, band 13, vi and vp
0.60 V, 2 ps largest step, run to 600 ns, schematic, circuits of commit
dc3cc56, 806.0 CPU-seconds), read the course below against its own settled
end. Its taps were still 0.02 to 0.04 mV low at 600 ns.

.. list-table::
   :header-rows: 1

   * - Time after the release (ns)
     - Offset (ppm)
     - vg100 from its operating point (mV)
   * - 2.6
     - +464.8
     - -2.6
   * - 8.9
     - +359.5
     - -4.2
   * - 30.9
     - +282.7
     - -3.5
   * - 49.8
     - +242.8
     - -3.0
   * - 100.1
     - +167.0
     - -2.1
   * - 200.8
     - +84.3
     - -1.2
   * - 301.4
     - +42.8
     -
   * - 499.6
     - +7.5
     -

2 Cause
-------

The four gate taps fall 3.2 to 4.4 mV within 10 ns of the release and then
recover together with a time constant of about 145 ns. The frequency moves by
about 80 ppm for each millivolt that the four taps lie low together. Each
varactor gate node is AC-coupled to the tank, and its mean voltage drops as
the swing builds, because the varactor's capacitance is not linear. The gate
resistors then refill the gate nodes from the taps within 10 to 20 ns, so the
charge ends up missing from the taps. The charge is about 2.5 fC on vg145,
4 fC on vg130 and vg115 and 5.5 fC on vg100, 16 fC in all (dips of the 10 pF
deck below at 50 ns, times the tap capacitance with its share of the gate
nodes). vg100 draws the most because it also feeds the proportional varactor,
whose gate nodes recover more slowly than the integral ones.

The tap's offset after 30 ns is therefore the charge over the tap's
capacitance, decaying with the divider's time constant. A divider alone would
need to recover within about 8 ns to meet 10 ppm at 30 ns, and would then
draw about 200 uA. Within a few tens of microamps the dip itself must be made
small, which takes about 40 pF on each gate tap. With those capacitors, a
lower divider impedance shortens the tail and the taps' settling after
power-up.

3 Attempts
----------

Each attempt is a scratch copy of the tail deck above with the ladder edited.
The table below gives the course against the settled frequency of the deck of
commit dc3cc56, because the taps' DC levels did not move.

.. list-table::
   :header-rows: 1

   * - Change
     - 8.9 ns
     - 21.5 ns
     - 30.9 ns
     - 49.8 ns
     - CPU-seconds
   * - 10 pF on each of the five taps (one 82 um cap_cmim), run to 70 ns
     - +178.9 ppm
     - +56.3 ppm
     - +39.4 ppm
     - +31.4 ppm
     - 71.1
   * - Divider widened to 2 um, one 164 um cap_cmim (40.3 pF) on each gate tap
     - +172.2 ppm
     - +39.3 ppm
     - +19.7 ppm
     - +10.1 ppm
     - 567.5

With 10 pF the gate taps still dipped 0.23 to 0.51 mV at 50 ns. The kit's
cmim PCell stops at 8 pF, so the proposed change splits each gate tap's
capacitor into five.

4 Proposed fix
--------------

The change below is not in the design yet, because the vco, gain, pump,
model and power benches have not been run on it. It is kept here as the next
attempt on the wake drift. The divider keeps its lengths and is widened from 0.5 to 2 um, which keeps
the ratio and divides the impedance by four. Each gate tap carries five
cap_cmim of 72 by 72 um. The bank tap vbank draws little at the start and
keeps its 0.34 pF. The changes are listed below.

.. list-table::
   :header-rows: 1

   * - Devices
     - Before
     - After
     - Area
   * - xrta to xrtf, rppd
     - w = 0.5 um
     - w = 2 um, same lengths
     - +589 um2 (392.8 um long)
   * - xct145, xct130, xct115, xct100
     - one cap_cmim 15 um square, 0.34 pF
     - five cap_cmim 72 um square each, 38.9 pF
     - +102,780 um2
   * - xctbk
     - one cap_cmim 15 um square
     - unchanged
     -

The divider draws 49.05 uA instead of 12.48 uA from vcc (operating point of
the divider alone at 2.5 V), so standby gains 36.6 uA and 0.091 mW. The taps
at the operating point of the tail deck move by -0.06, -0.04, -0.02, -0.01
and -0.03 mV (vg145 to vbank), about 1 to 2 ppm of steady frequency.

5 Results
---------

The tail deck on the changed netlist (same deck as above, schematic,
556.0 CPU-seconds) gives the course below. Its taps still lie 0.06 to 0.07 mV
low at 600 ns and recover over microseconds, so its own end reads about 4 ppm
fast. The offset against the settled frequency of the deck of commit dc3cc56
is the closer figure to the true course.

.. list-table::
   :header-rows: 1

   * - Time after the release (ns)
     - Commit dc3cc56, own end (ppm)
     - Changed netlist, own end (ppm)
     - Changed netlist, against dc3cc56 (ppm)
   * - 2.6
     - +464.8
     - +429.4
     - +433.6
   * - 8.9
     - +359.5
     - +168.1
     - +172.3
   * - 21.5
     - +307.2
     - +35.3
     - +39.5
   * - 30.9
     - +282.7
     - +15.8
     - +20.0
   * - 49.8
     - +242.8
     - +6.2
     - +10.3
   * - 100.1
     - +167.0
     - +2.9
     - +7.1
   * - 200.8
     - +84.3
     - +1.8
     - +6.0
   * - 301.5
     - +42.8
     - +1.0
     - +5.2
   * - 499.7
     - +7.5
     - 0.0
     - +4.2

The course lies within about 10 ppm from 50 ns on, not from 30 ns. At 30.9 ns
the gate taps are 0.06 to 0.14 mV low, which accounts for about 8 ppm. The
rest comes from the proportional varactor's gate nodes, which are still
drawing charge from vg100 through their gate resistors (vg100 falls from
-0.10 to -0.14 mV between 10 and 31 ns while the other taps move by 0.02 mV
or less). That part is set by the gate resistors and the varactor, not by the
divider. A smaller gate resistor speeds it up, but it also changes the
response of the VCO to vp within a reference cycle, which the pump bench reads
as Kvp. A copy
of the deck of the changed netlist with xrpp and xrpn halved to 19.4 um (run to
70 ns, 67.2 CPU-seconds) confirms the cause, and shows why it was not kept.
Against its own value at 49.8 ns it read +116.9, +11.1 and +2.8 ppm at 8.9,
21.5 and 30.9 ns, where the changed netlist reads +162.0, +29.2 and +9.7 ppm
against its value at 49.8 ns. Its level at 49.8 ns, however, lay +274.4 ppm
above the settled frequency of commit dc3cc56, so the shorter resistors also
move the bands.

The taps' DC levels hold, so the vco bench's steady frequencies and gains
should not move. The model's gain decks (model/blocks.channel_gains at tt,
scratch copies with the corner's header, bias and vco of each commit,
schematic, about 16 CPU-seconds each) read the gains below.

.. list-table::
   :header-rows: 1

   * - Band
     - Commit dc3cc56, Kvp and Kvi (MHz/V)
     - Changed netlist, Kvp and Kvi (MHz/V)
   * - 13
     - 256.37, 416.05
     - 255.60, 409.95
   * - 17
     - 249.65, 396.97
     - 248.74, 391.73

Kvi reads 1.3 to 1.5 % lower. These decks release the VCO at 0.2 ns and step
vi at 3.5 ns, so each reading carries the wake drift between its windows.
Before the change the dipping taps hid part of the gate nodes' recovery, and
the course fell by about 17 ppm/ns between 2.6 and 8.9 ns. It now falls by
about 41 ppm/ns, so over the 1.5 ns between the two Kvi windows the drift
differs by about 0.37 MHz, or 6 MHz/V over the 60 mV step. That is about the
whole change, so the VCO's own gain has not moved measurably.

6 Open
------

- The taps settle within 1 mV 12 us and within 0.1 mV 16 us after a step of
  vcc, against 0.5 us before (transient of the divider alone). If vcc comes
  up with the cold start, the first band search steps see taps up to tens of
  millivolts low.
- The model reads the tail deck against its own end, so it will not see the
  4 to 5 ppm that remain at 600 ns.
- The ladder's noise was not rerun. Its Thevenin resistance at vg100 falls
  from 48.6 to 12.2 kohm (28 to 14 nV/sqrt(Hz)) and its corner from about
  3 MHz to 0.33 MHz, so above the 6.3 MHz loop bandwidth its noise should
  drop by more than 20 dB. The gate resistors are unchanged.
- The vco, model, pump and power benches were not rerun on the changed netlist.
- The model's gain decks read Kvi while the VCO is still drifting from its
  release. A later step of vi would read the gain alone.
