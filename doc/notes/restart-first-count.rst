Restart: the first counted tank edge moves with temperature
===========================================================

Seen
----

The model bench now prints the whole number of VCO periods from the rising
start edge to the first fb edge (model/blocks.restart_count, to the nearest
period) at -40, 27 and 125 °C, and their spread (row restart_count). Scratch
copies of its latency deck (band 12, vi 0.60 V, trim 16, slip 1, each
process with its own supplies and res, cap and hbt corner, commit ea6a288,
schematic, one ngspice thread each) read as follows. Each cell gives the
count and, in parentheses, the periods measured.

.. list-table::
   :header-rows: 1

   * - Process
     - -40 °C
     - 27 °C
     - 125 °C
     - Spread
   * - tt
     - 20 (20.004)
     - 20 (20.388)
     - 20 (20.030)
     - 0
   * - ss
     - 23 (22.968)
     - 22 (22.251)
     - 22 (21.753)
     - 1
   * - ff
     - 19 (18.862)
     - 18 (18.243)
     - 18 (17.934)
     - 1

The decks took 198 to 280 CPU-seconds each, except tt at -40 °C, whose
operating point came from the temperature sweep (824 CPU-seconds in all).

Cause
-----

Two slow releases race. The start clamp lets go of the tank (steer at half
its swing) 196 to 465 ps after start rises, latest on the ss process at
125 °C, because startb is pulled down by an hv NMOS whose gate sees only the
1.2 V start. The tank then rings up from the clamp's coil current, with 149
to 448 mV peak to peak in its first period after steer falls (ss at 125 °C
and ff at -40 °C). div_rst falls 54 to 98 ps after start, but each 2/3 cell
leaves reset only when frc has ramped down, and on the ss process that moment
moves by about 350 ps between -40 and 125 °C: with
the tank held quiet, div23_hs gave its first output edge 994 ps after div_rst
at -40 °C and 648 ps after it at 125 °C (deck of the first attempt below).
The first tank edge counted is the first one after that release, so the count
changes where the release drifts across a tank edge.

Attempt 1: the chain released a reference cycle ahead of start
--------------------------------------------------------------

div_rst was taken from sync2 of the restart cell, so it fell 3.43 ns before
start, with rel_d keeping its matched load (scratch copies of the latency
deck as above with a changed copy of circuits/restart.spice, schematic). On
the ss process the first fb edge came 1.03 periods after start at -40 °C and
2.49 at 125 °C, not about 20. The released
chain oscillates on its own while the tank is clamped: div23_hs's first
output edges came 15, 121 and 228 ps after start at -40 °C, before the tank
moved. Its clock inputs are AC-coupled through 0.3 pF and biased at vcb
through about 5 kohm, so with a quiet tank both clock pairs sit within a
millivolt of balance, both latches are half transparent and the loop of L1
and L2 oscillates near 9.4 GHz. No offset that the VCO could hold on out_div
survives the 1.6 ns coupling. The change was taken out.

Attempt 2: a static clock offset inside a copy of div23_hs
----------------------------------------------------------

Attempt 1 was repeated with a scratch copy of div23_hs (not the drawn cell)
that pulls ckp towards vss through an rhigh resistor, so that the clock sits
off balance while the tank is quiet. The chain alone with a quiet clock
(scratch deck of the bias cell and divider chain, 5 ns after the reset
falls, commit ea6a288, schematic) gave the following.

.. list-table::
   :header-rows: 1

   * - Pull-down on ckp
     - Corner
     - ckp - ckn
     - div23_hs output edges
   * - none
     - ss, 125 °C
     - -0.4 mV
     - 50
   * - rhigh 0.5 x 60 um
     - ss, 125 °C
     - -25.0 mV
     - 31
   * - rhigh 0.5 x 30 um
     - ss, 125 °C
     - -49.3 mV
     - 0
   * - rhigh 0.5 x 30 um
     - ss, -40 °C
     - -36.8 mV
     - 0
   * - rhigh 0.5 x 30 um
     - ff, -40 °C
     - -62.8 mV
     - 0
   * - rhigh 0.5 x 30 um
     - ff, 125 °C
     - -93.2 mV
     - 0

In the latency deck on the ss process with the 60 um resistor, the chain held
still until start at -40 °C and read 19 periods (18.961); at 125 °C it still
oscillated before start and read 20 (19.728). With the 30 um resistor it held
still at both temperatures, and div23_hs's first output edge came 7 ps
(-40 °C) and 17 ps (125 °C) after the tank's first zero crossing after the
release, so both count the same, first, tank crossing. The figure still
reads 19 (18.954) and 20 (19.724), because the time from start to the first
fb edge carries a continuous drift of 0.77 periods on the ss process: the
clamp lets go 44 ps later at 125 °C (first tank crossing 439 against
483 ps), and the chain from that edge to fb takes 49 ps longer (1517.5
against 1566.4 ps, 17 ps of it from the longer period). For comparison, the
present chain counts the crossing that follows its own reset release, which
on the ss process moves by about two periods: div23_hs's first edge came
441 ps after the first tank crossing at -40 °C and 240 ps after it at
125 °C.

Attempt 3: a faster clamp release with attempt 2
------------------------------------------------

With the 30 um resistor of attempt 2 and a copy of the VCO whose xmst is
32 um wide (against 8 um) and xmhp 16 um (against 8 um), steer reached half
its swing 471 ps after start at -40 °C and 476 ps at 125 °C on the ss
process, so the clamp's release no longer drifts. The first period after the
release reached 272 and 170 mV peak to peak, and div23_hs again counted the
first tank crossing at both temperatures (its first edge 10 and 15 ps after
it). The first fb edge came 19.488 and 19.872 periods after start, which
round to 19 and 20: the chain's own drift of 0.38 periods is left, and at
-40 °C the time lies on the rounding boundary.

The same cells on the tt process at 27 °C kept the trim. The table gives
the rising start edge and the first fb edge by trim code.

.. list-table::
   :header-rows: 1

   * - Trim
     - start (ns)
     - First fb edge (ns)
     - Periods from start
   * - 0
     - 7.70961
     - 9.49266
     - 17.691
   * - 16
     - 7.80202
     - 9.58508
     - 17.691
   * - 31
     - 7.88002
     - 9.66309
     - 17.692

From code 0 to 16 start moved by 92.41 ps and the first fb edge by 92.42 ps,
and from 16 to 31 by 78.00 and 78.01 ps. The chain released ahead of start
counts its first edge 2.7 periods earlier than the present chain (20.388
periods at trim 16 on the tt process), which the slip codes would take up.

Fix
---

Open. A first count that does not depend on temperature needs the drawn cell
div23_hs: with its AC-coupled, self-biased clock input it oscillates on a
quiet tank, and its reset release through frc drifts by several VCO periods,
so neither a chain released ahead of start nor a release retimed by the tank
can hold the count with the present cell. In attempt 2 a static clock offset
of 37 to 93 mV held the released chain at every corner tried, and 25 mV did
not at ss and 125 °C. Such an offset (for example a small current, taken from
the cell's own bias, out of ckp), together with div_rst released on the
reference edge before start, makes the first tank crossing the first one
counted. The cell's fmax and division with that offset have not
been checked.

The figure restart_count rounds a time that still carries the continuous
drift of the clamp's release and of the chain (0.77 periods from -40 to
125 °C on the ss process, 0.38 with the faster clamp), so it can read a
spread of 1 while the same tank crossing is counted. A count of the tank's
zero crossings from the release to div23_hs's first output edge, which came
7 to 17 ps after its crossing in attempts 2 and 3, would read only the
whole-period jumps. The latency deck would then save div23_hs's outputs.

The latency decks of the three attempts took 146 to 280 CPU-seconds each,
and a chain deck with a quiet clock about 26.
