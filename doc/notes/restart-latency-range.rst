Restart: first divider edge beyond the trim's reach
===================================================

Seen
----

The model bench runs the restart path on transistors (bias, VCO with its
coil, outbuf, divider chain, cml2cmos, tspc_div4, restart cell and PFD) at
the corner's process at -40 and 125 °C and takes the error of the first
compared edge after the release. At trim 0 it puts the first fb edge 1107 ps
before ref_pfd at tt, 928 ps at ss_125 and 1178 ps at ff_m40 (signoff sim of
bench model, schematic). The restart bench reads -616, -321 and -970 ps at
trim 16 on its own deck (CI run of .ci/run on commit 9a457f1, schematic).

The logic can move the first edge by the first-cycle modulus offset (0 to 3
VCO periods earlier, about 303 ps) and the delay trim (0 to 31 steps of
4 ps later, about 124 ps). An edge that comes early by more than 124 ps with
no offset cannot be trimmed, so the trim search ends at code 31, the logic
sets cal_fail at every corner, and every wake starts some 1 ns from the lock
point. The model then relocks in 0.55 to 1 µs against 500 ns.

Cause
-----

The divider chain leaves reset part way into its count, so the first output
cycle after the release is about eleven VCO periods short of N. The
first-cycle modulus offset cell exists in the logic (mod_offset) but not in
the divider's mode path, and no fixed delay puts the nominal latency inside
the trim range.

Fix
---

Open. The reset state of the 2/3 cells must give a whole first count (or the
chain must be released a fixed number of VCO periods after the oscillator),
so that the nominal first edge lands late by about one offset step, where the
offset and the delay trim centre it. The restart bench and the model bench
hold the figure at every corner.

One recorded attempt (doc/notes/div-reset-first-count.rst): a reset state
that takes the first cycle's swallows from p in reset gives a first count of
27 VCO periods (N = 31), which with the measured release of frc would put the
edge about 400 ps late at tt, and it stopped the latency deck's operating
point whenever a div23_ls cell resets with L3 set. The first-cycle offset cell
mod_offset is in the mode path and waits on that reset state.

Second attempt: whole VCO periods by N - 1 cycles
-------------------------------------------------

Figures of the model bench in the CI run of .ci/run on commit db11a75
(schematic): at trim 0 the first fb edge comes 1273, 1108 and 1343 ps before
ref_pfd at tt, ss_125 and ff_m40 (12.6, 11.0 and 13.3 VCO periods at
9.92 GHz), it drifts 111 to 196 ps from -40 to 125 °C, and the trim step is
6.33, 6.28 and 6.30 ps, so the 31 codes delay the edge by up to about 195 ps.

Whole VCO periods can be taken out without touching the reset state: the chain
divides by N - 1 for k output cycles after the release (n0 low for the
9.92 GHz channel, the p pattern of 29 for the 9.60 GHz one), which is steady
division. Each such cycle moves every later fb edge one VCO period earlier,
and the PFD is enabled only after the k-th cycle. The error against the
reference edge one period before is then e0 + T_REF - k Tvco, and k of 19, 21
and 18 leaves it 0 to 100 ps early, where the delay trim reaches it.

The latency deck of the model bench at trim 0, with the chain's p0 held low
from the start to three VCO periods after the k-th falling fb edge (an ideal
source placed from the trim-0 run's edges), was run at each corner's own
temperature (scratch copies of the decks of that CI run, 83 ns each, 12 to 15
CPU-minutes). The errors are taken at 320 MHz / 31 by counting the VCO periods
from the release, since the decks run open loop on a fixed vi; counted so, e0
is -1265.5, -1110.5 and -1342.8 ps, which the last column uses.

.. list-table::
   :header-rows: 1

   * - Corner
     - k
     - Cycles of 30 seen
     - Error after them (ps)
     - e0 + T_REF - k Tvco (ps)
   * - tt, 27 °C
     - 19
     - cycles 2 to 20
     - -57.1
     - -55.8
   * - ss_125
     - 21
     - cycles 2 to 22
     - -104.0
     - -102.4
   * - ff_m40
     - 18
     - cycles 2 to 19
     - -32.8
     - -32.3

The chain counts 30 from its second cycle after reset, exactly k times, and the
error then holds within 1 ps over the following cycles. Every figure lies
within the trim's 195 ps, so the restart edge can be brought to the lock point
at every corner.

Third attempt: a slip counter on transistors
--------------------------------------------

A cell slip (branch slip-counter, commit 435e810, not on main) counts the
rising fb edges after each release in a static ripple counter, compares the
count with a 5-bit code k and, while they differ, sets the chain to N - 1
(p0 = n0 XOR slip, p1 low for the 9.60 GHz channel). The count's match is
taken on the falling fb edge, and the restart cell holds its PFD enable
flip-flop reset until two flip-flops on the falling ref edge have taken done
over. With k = 0 done stays high from reset, so the cell slips nothing and the
PFD is enabled as before.

Scratch copies of the model bench's latency deck with the cell in place were
run at tt, 27 °C, band 12, vi 0.60 V and trim 16 (schematic, commit 435e810,
one ngspice thread each). The table gives what they read.

.. list-table::
   :header-rows: 1

   * - k
     - VCO periods a cycle after the release
     - First compared error (ps)
     - Reference edges to the first comparison
     - Wall time (s)
   * - 0
     - 20, then 31
     - -1108.7
     - 1
     - 169
   * - 20
     - 20, twenty cycles of 30, then 31
     - +3.0
     - 23
     - 837

The chain slipped exactly k cycles (cycles 2 to k + 1), every slipped cycle
moved the fb edge 100.8 ps earlier, the error wrapped from -1512.7 to
+1511.2 ps at the half period, and after the slip it held within 1.5 ps over
four cycles. With k = 20 the first compared edge at trim 16 lands 3.0 ps from
ref_pfd, well inside the trim's reach. The slipped cycles and the two
synchronising flip-flops put the first comparison k + 2 reference cycles later
than without the cell, about 69 ns for k = 20.

The slip counter in the product
-------------------------------

The cell is now in synth between the chain's mode inputs and the logic's
slip code (k0 to k4), and the restart cell holds pfd_en until done. The logic
searches the slip over 12 to 27 with the delay parked at code 24, then the
delay, in nine short standby and wake trials, and each wake's refresh moves the
delay a code, carrying into the slip at either end of the delay's range. The
model slips k cycles after the first fb edge and enables its PFD on the third
falling reference edge after done.

In the model bench at tt (signoff sim of bench model at tt, commit 5ad0381,
model on schematic blocks) both cold starts end without cal_fail, at slip 19
and trim 18 for 9.60 GHz and slip 20 and trim 23 for 9.92 GHz, and the slowest
relock case takes 640.6 ns against 790.6 ns before. Every relock case wakes
-114 to -134 ps from the lock point, which is the latency's drift from -40 to
125 °C that the trim taken cold cannot follow until its refresh has run.

The same run released the transistor restart path once more with the 9.92 GHz
codes (slip 20, trim 23). The chain slipped exactly 20 cycles, and the first
compared error read -73.24 ps from the lock point, where the model gives
-27.33 ps for those codes. The release itself moved with the trim (7.664,
7.762 and 7.791 ns at codes 0, 16 and 23), but the first fb edge moved one
whole VCO period from code 0 to 16 and 0.3 ps from 16 to 23. The divider
counts the edges of a tank that already runs before start rises
(doc/notes/restart-clamp-oscillation.rst), so the delay trim places the edge
only in whole VCO periods, and the 6.33 ps trim step that the model bench
reads from codes 0 and 16 is one VCO period over 16 codes. The restart phase
therefore waits on a start clamp that holds the tank until the release.

With the steering start clamp back in the VCO the first fb edge follows the
trim continuously (doc/notes/vco-steering-clamp-restart.rst). The model bench
now takes the trim's delay at codes 0, 8, 16, 24 and 31 and runs its latency
decks with slip 1, so that done is low at the release as after every search.
In the CI run of .ci/run on commit 12ee2a4 (schematic, model on schematic
blocks) the table gives what the model bench read.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes of the 9.92 GHz cold start
     - Slipped
     - Deck at N x f_ref (ps)
     - Model, same codes (ps)
     - Model at the wake (ps)
     - restart_phase (ps)
     - relock (ns)
   * - tt
     - k 20, trim 8
     - 20
     - -23.46
     - -21.21
     - -9.95
     - -12.20
     - 506.3
   * - ss_125
     - k 22, trim 15
     - 22
     - -4.24
     - -1.69
     - -13.51
     - -16.06
     - 790.6
   * - ff_m40
     - k 19, trim 24
     - 19
     - -14.08
     - -12.25
     - -8.47
     - -10.30
     - 537.5

Every figure is from the lock point. The transistor deck and the model agree
within 2.6 ps at every corner, and every cold start ends without cal_fail.
What remains of restart_phase is the model's own error at the wake, about
minus the static offset, because the arbiter and the trim aim at zero skew of
the first edges. Relock misses most where the latency drifts by more than
100 ps from -40 to 125 °C (ss and ff process), since every case takes its trim
cold and wakes hot.

Next
----

An arbiter skew equal to the static offset, or a smaller static offset, for the
wake error, and a replica of the divider and converter delay in the reference
path for the drift over temperature.
