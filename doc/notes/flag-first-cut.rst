Phase flag: first cut flagged nothing below 50 ps
=================================================

Seen
----

The first cut of phase_flag delayed each pulse by two inverters and compared
it with the other pulse inverted by one, through a stack of two 1 um NMOS
devices. In a scratch deck at tt (PFD, both pumps and the filter, fb through
cml2cmos, schematic) it set no flag at a compared error of -23 ps or -48 ps.
At -48 ps setn fell only to 0.66 V, against a trip point near 0.45 V.

Cause
-----

dn rose 58 ps before up at the PFD outputs, but the delayed dn (dnd) rose
78 ps after dn and the inverted up (upn) fell 49 ps after up, so the stack
conducted for only about 29 ps. The 1 um stack, against the 1.5 um of gates on
setn, needed more than that to pull setn through the keeper.

Fix
---

The stacks are 2 um wide and the inverter after setn is 0.3/0.5 um. The
inverted copy that gates the other side's stack now has an inverter of its
own with a weak NMOS, so it falls late and the delayed copy no longer loads
it. Widths of that NMOS, and of the stacks, were compared in scratch decks that
stepped the compared error from -50 to +50 ps, 10 ps apart in the first deck
at tt and 5 ps apart in the others, with one deck for several variants at each
corner. The table below gives the least flagged error in ps with fb leading
and with fb lagging.

============================  ==========  ==========  ==========
Weak NMOS, stacks             tt          ss_125      ff_m40
============================  ==========  ==========  ==========
0.3 um, 2 um                  20 / 20     25 / 25     15 / 15
0.35 um, 2 um                 25 / 30     35 / 35     15 / 20
0.4 um, 2 um                  30 / 30     40 / 40     20 / 20
0.45 um, 2 um                 30 / 35
0.5 um, 2 um                  40 / 40
0.4 um, 1.5 um                35 / 40
0.45 um, 3 um                             25 / 25     10 / 10
0.5 um, 3 um                              30 / 30     15 / 15
============================  ==========  ==========  ==========

0.4 um with 2 um stacks leaves 10 ps to the static offset at ff_m40 and 10 ps
to the 50 ps flag at ss_125, so it was kept.
