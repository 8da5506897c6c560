Restart: arbiter lost races of a few picoseconds
================================================

Seen
----

With up leading dn by 20 ps, early was 1 as intended. With up leading by 2 ps
or 5 ps early was 0 (scratch deck ``rs_tt_16_+5.0_arb.sp``, tt, schematic).
The mutex outputs were still at 0.35 V and 0.86 V when both pulses ended,
120 ps after they began.

Cause
-----

The NAND mutex took the PFD pulses directly. With a small lead it needs longer
to resolve than the pulses last, and when both inputs fell it returned to its
idle state, so the next comparison, with the opposite order, set the result.

Fix
---

The first up and the first dn after pfd_en each set their own latch, and the
mutex compares the two latched levels, which stay high until the next
request. It can then take as long as it needs. Leads of 1 ps in either order
now give the right result at tt.

The sense of early was reversed afterwards, so that early is 1 when the fb
edge leads (doc/notes/restart-arbiter-sense.rst).
