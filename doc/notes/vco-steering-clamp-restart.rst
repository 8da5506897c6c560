VCO: steering start clamp for a trimmed restart edge
====================================================

Seen
----

With the load clamp, which sinks about 5 mA from coil_p and loads coil_n with
a dummy, the first fb edge after a release moved in whole VCO periods and not
with the trimmed release. Copies of the model bench's latency decks at tt with
the VCO of commit 5ad0381 (schematic) showed the tank at 1.32 V peak to peak
in the 5 ns before the release. From trim 0 to 16 the release moved by
97.43 ps and the first fb edge by 101.31 ps, one period of 101.45 ps. From
trim 16 to 24 the release moved by 34.45 ps and the first fb edge by -0.21 ps.

Cause
-----

The load clamp leaves the cross-coupled pair balanced, so the tank starts on
its own about 2 ns after en rises (doc/notes/restart-clamp-oscillation.rst).
The release then only picks which edge of the running tank the divider
counts first, and the trim has nothing to act on within a period.

Fix
---

The steering clamp of commit 20bc2e8 is back in circuits/vco.spice, with the
285 fF fixed tank capacitor of commit 9508060 that takes the old clamp's
share of the tank. While start is low, xqs on the tail takes the whole tail
current from coil_p, so both core devices are off and the tank cannot build
up. The thin-oxide integral varactors and their bias divider are unchanged.
The vfloor level draws 9 µA from vcc in standby as well.

The model bench was run at tt on this VCO (signoff sim of bench model at tt,
branch steering-clamp, schematic). In its latency decks the tank stayed
within 0.1 mV peak to peak for the 5 ns before the release, and the first
tank crossing came 262.1 to 262.2 ps after the release at every trim code.

.. list-table::
   :header-rows: 1

   * - Deck
     - Trim
     - Release after the reference edge
     - First fb edge after the release
   * - latency_27_trim0
     - 0
     - 409.61 ps
     - 2064.16 ps
   * - latency_27
     - 16
     - 507.01 ps
     - 2064.22 ps
   * - slipped_27_k21_trim24
     - 24
     - 541.42 ps
     - 2064.03 ps

From trim 0 to 16 the release moved by 97.40 ps and the first fb edge by
97.45 ps. From trim 16 to 24 they moved by 34.41 and 34.23 ps. The edge now
follows the trim within 0.2 ps. Both channels calibrated without cal_fail,
with trim_step_ps at 6.09 ps. The row restart_phase reads -37.30 ps against
the model's -20.95 ps for slip 21 and trim 24, outside its 8 ps. The trim
moved the release by 4.30 ps a code from 16 to 24 against the 6.09 ps that
the model takes from codes 0 and 16, which makes up 14.3 ps of that
difference. The row relock reads 643.75 ns against 500 ns.

The restart bench at tt (signoff sim of bench restart at tt, branch
steering-clamp, schematic) read a latency shift of -0.06 ps between its two
wakes and a wake drift of -44.85 ppm/ns, against the +8.25 ppm/ns that the
model bench still takes for tt. The tank now starts at the release, so the
bench's window, 2.7 ns after the releasing edge, sees its frequency still
falling by about 2 MHz over 5 ns. Its other rows read bias_wake 9.81 ns,
restart_frequency +10.18 ppm and hold_leakage 65.13 pA, the last two still
outside their 10 ppm and 30 pA. The vco bench met every row at tt (signoff
sim of bench vco at tt, branch steering-clamp, schematic). No deck of the
three runs missed its operating point. The other corners, and the loop,
pump and power benches, have not been run on this VCO.

The restart bench was also run at ss_125 and ff_m40 on this VCO (signoff sim
of bench restart, commit 5ad0381 with the clamped VCO, schematic). At ff_m40
the two wakes differ by +0.06 ps (-15.69 ps with the load clamp), the
restart frequency reads +79.88 ppm (+181.3 ppm before), the hold leakage
291.6 pA and the wake drift -63.48 ppm/ns. At ss_125 the bench stopped in its
standby deck, 17.8 µs into the 100 µs standby, with Timestep too small at the
cml2cmos transistor xs.xcml.xqfn, so that corner has no figure on this VCO.

The model bench's restart figures need two more corrections that this VCO
exposed, both in the model's measurement and not in the circuit. The trim's
delay is not linear in its code (51.2, 97.4, 140.5 and 176.7 ps at codes 8,
16, 24 and 31 at tt), so the model now takes a table of five codes. The
release also comes 5.9 ps earlier when done is low at the release, as at
every wake after the search, than with slip 0, where done is high; the same
deck at trim 8 read 7.7267 ns with slip 0 and 7.7209 ns with slip 1 (scratch
copy of the model bench's latency deck at tt). The likely path is pe_rb, the
NAND of reqn and the second synchronising flip-flop, whose load on reqn
changes with that flip-flop's state; it was not traced further. The latency
decks therefore run with slip 1.
