Loop bench: run time over 30 minutes a corner
=============================================

Seen
----

The whole transistor loop (14 blocks, about 900 devices, a 2 ps largest step)
ran 65.0 minutes at tt in the CI run of commit 57d83f4, on 8 cores shared with
the other benches. One open-loop preset run of 15.6 ns took about 6 minutes,
and the closed run of 40 reference cycles (about 140 ns) the rest. ss_125 and
ff_m40 needed three preset runs each. Device evaluation took 79 % of the
transient time in ngspice's rusage of a 3 ns cut of the deck.

Cause
-----

The loop must run 40 reference cycles at about 50 steps a VCO cycle, and the
CMOS blocks are simulated at transistor level at every step.

Plan
----

The bench keeps its 110-minute limit so that CI can still judge the whole
loop. The split that the specification allows is planned: a settling run
with behavioural oscillator and dividers fitted to their benches at the
corner, beside ten reference cycles on transistors started in lock. It stands
in signoff/pending as loop_split.
