Bias: vref noise above the target
=================================

Seen
----

The first vref buffer gave 44 nV/√Hz at 1.1 MHz and 79 nV/√Hz at 100 kHz
(.noise of v(vref), scratch deck ``bias_noise_tt.sp``, schematic). The noise
of vbg itself was 104 nV/√Hz at 1 MHz.

Cause
-----

Three parts added up. The core noise reached the buffer through the rb tap,
which was filtered only above 490 kHz. The buffer's own input pair was small
and its flicker noise high, and the loop peaked near its lead zero at 1 MHz.
The output current source also copied the master branch noise into vref.

Fix
---

An RC filter (xr_flt, xc_flt, 270 kHz) sits between the tap and the buffer,
the input pair is 48/2 µm at 60 µA a side, and the tail and output current
sources take their gate through an RC filter (xr_g1f, xc_g1f). The worst
density from 1 to 30 MHz is now 16.5 nV/√Hz at tt, 19.0 nV/√Hz at ss_125 and
13.5 nV/√Hz at ff_m40. A first filter of 250 kΩ and 40 pF gave less noise but
left vref 100 mV low 20 µs after power-up, so it was not kept.
