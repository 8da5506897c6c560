Loop bench: error held near 20 ps for 40 cycles
===============================================

Seen
----

A rerun of the loop bench at tt with the mended release stimulus (schematic,
on the cells of commit 57d83f4) read err_ratio 0.94. The phase error stayed
between 18 and 21.6 ps for all 42 cycles, vi rose by 0.11 mV a cycle, and the
VCO ran about 180 ppm below what the preset had measured.

Cause
-----

Two errors of the bench added up. The PFD and pumps lock with fb about 13 ps
after ref (pump bench at tt with no added mismatch: +12.97 ps), and the bench
measured the error from zero, so its 20 ps step lay only about 7 ps from the
lock point. The preset was taken with the pumps off, in a 4 ns window that
began while vp was still moving after the release. The closed run then held a
frequency error that only the integral path removes, with a time constant of
about 37 reference cycles, and the proportional path held the phase several
picoseconds off the lock point to carry it.

Fix
---

The loop bench now takes its preset with the pumps enabled and the PFD held
off (the reference stays high after the release edge, so the restart cell
never raises pfd_en), over a 4 ns window that starts 8 ns after the reference
period of the release. At most two open runs are made, the second at a vi
corrected by a nominal Kvi of 480 MHz/V. Beside the second run, the bench
measures the lock point of PFD, pumps and filter at that vi (lock_point in
benches/pump.py), places the first compared edge 20 ps after it, and takes
err_ratio about it. It prints the lock point, the closed run's own frequency
error over its last five cycles, and vp and vi at the end.

Result
------

signoff sim of bench loop at tt (schematic), first-cut PFD and pumps, commit
be3dac1: preset +10.9 ppm, lock point +12.6 ps, err_ratio 0.075, error 1.2 ps
from the lock point on average over cycles 36 to 40. With the repaired PFD and pumps,
commit cd25b00: preset +10.7 ppm, lock point +6.1 ps, err_ratio 0.084, and the
error crossed the lock point at cycle 13, reached -2.8 ps at cycle 19 and
rose to +1.7 ps at cycle 40 (1.2 ps on average over cycles 36 to 40). Over its last five cycles the closed run ran 41 ppm
slow, with vp (mean over the last cycle, pulses included) 3.9 mV above and vi
1.4 mV below their levels in the preset run, and the error still moved by
about 0.2 ps a cycle. The cause of that slow tail is not settled yet.

Later
-----

The lock point is no longer measured on the ideal-edge deck of the pump bench
but on the loop's own edge paths (loop-lock-point-paths.rst).
