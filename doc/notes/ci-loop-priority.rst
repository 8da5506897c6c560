CI: the loop bench's closed runs starved by the model bench
============================================================

Seen
----

The CI run of commit 19ccdd4 ran past its 7200 s, with the loop bench at tt
still in its closed run after 110 minutes. In the CI run of commit 44911b9
the three closed runs had 19, 19 and 7.5 CPU-minutes after 43, 43 and 27
minutes of wall time, and that run was stopped after 58 minutes, because
the closed run at ff_m40 (52 CPU-minutes with up to three other benches
beside it, signoff sim on commit 19ccdd4, schematic) could not end within
the bench's 110 minutes.

Cause
-----

The model bench ran at niceness -5 and the loop bench at -2. Once the three
model benches start, about half an hour in, their fifteen decks outweighed
the three closed runs, which are the run's longest single decks and run on
one thread each.

Fix
---

The loop bench runs at niceness -10, above the model bench. In the CI run of
commit a360cd3 the closed runs held a core each, and the run ended with exit
0 after 103 minutes (spec 89, faults 14), still above the 100-minute aim.
The power bench, at niceness 0, got little of the machine while the model
benches ran, and finished within its 60 minutes in that run.
