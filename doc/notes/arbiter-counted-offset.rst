Arbiter bench: a placed 20 ps case could fall out of the count
==============================================================

Seen
----

The planted fault restart_mutex_side takes early from the ref side of the
mutex. On a patched copy the arbiter bench decided all four cases against the
sense at tt, yet sense_errors read 1 (signoff sim of bench arbiter at tt on
commit 645a08e, schematic). The lagging case had landed at 19.99 ps, and only
cases of at least 20 ps were counted.

Cause
-----

The bench places each fb edge within 2 ps (PLACEMENT) of its aim, but the
count took only offsets of 20 ps or more, so a case placed a little short of
20 ps was printed and never judged. The design's own runs passed with either
count, because every decision was right.

Fix
---

Cases at least 18 ps from ref_pfd (the 20 ps aim less the placement
tolerance) are counted, with tests of a case at 19.96 ps and 18.5 ps. The
5 ps cases stay printed and uncounted.
