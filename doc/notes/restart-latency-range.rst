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
