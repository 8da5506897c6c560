Divider header: the restart edge stops following the trim
=========================================================

Seen
----

With the standby header and clamps in every 2/3 cell (commit 2b19a4f), the
model bench at tt stopped on its trim step: "a trim step of -0.00 ps is out of
reason" (signoff sim of bench model at tt, schematic). Its latency decks at
27 °C moved start by 97.4 ps from trim 16 to trim 0, while the first fb edge
moved by 0.07 ps (9.73657 against 9.73664 ns). Without the header the same
decks move the edge with start, 6.28 ps a code at ss_125 (signoff sim of
bench model at ss_125 on commit 645a08e, schematic).

Cause
-----

Sixteen trim codes span 97 ps, about one VCO period at 9.86 GHz. The figures
fit a chain whose first counted edge, with the header, is no longer the
tank's first cycle after start but a later edge set by the release of
div_rst: an earlier start then only adds one cycle ahead of the count, and
the first fb edge stays where the reset release puts it. No probe of the
release was run to confirm this. The restart edge then moves in whole VCO
periods with the reset timing, and the trim, which aims to set it within
5 ps, has nothing to act on. The path through vcr that delays the release
was not found in this round.

Fix
---

Open. The header is out of the cells again, so standby power stays unmet
(doc/notes/restart-standby-power.rst). A header must leave the chain's
release of reset as fast as without it, which the model bench's trim step
(two latency decks one VCO period apart in start) now shows, and a trim step
taken between codes less than a period apart would show the quantisation
itself.
