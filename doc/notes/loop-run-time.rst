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
CMOS blocks are simulated at transistor level at every step. The deck also
kept every node in memory, and the preset search could take up to six runs.

Fix
---

The loop stays whole on transistors for its 40 cycles at every corner, since
that is the specification's row, and a split into a behavioural settling run
and a short transistor run is not used. The bench is kept short instead:

* one operating point for the whole deck, and at most two open-loop preset
  runs, the second beside the two lock-point decks;
* ``option klu`` for every transient of the whole deck (the bench runs no
  .noise, which KLU breaks), which took one preset run from 8.2 to 4.8 minutes
  at tt (loop-final-step.rst);
* ``save`` of the eight probed vectors only.

With these the loop bench at tt took 37.8 minutes alone (signoff sim of bench
loop at tt on commit cd25b00, schematic, with up to three other simulations on
the machine): two preset runs of about 5 minutes, the lock-point decks beside
the second, and a closed run of 28 minutes. The three corners run side by side
in CI under the bench's 110-minute limit. In the CI run of .ci/run on a clean
clone of commit 9a457f1, with every bench's three corners side by side on 8
cores, the loop bench took 42.9 minutes at tt (one preset run), 44.4 minutes at
ss_125 and 58.4 minutes at ff_m40 (two preset runs each), and CI took 58.4
minutes in all.
