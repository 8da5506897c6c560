Restart bench: two sources on en_bias and precharge
===================================================

Seen
----

In the sign-off run of commit d535e2c the restart bench stopped on its settle
deck at tt, ss_125 and ff_m40 with "device already exists" on ven_bias.

Cause
-----

The bench drives every control pin from the logic's own order, read from the
RTL, while a second version of its deck builder, from the work that added the
m0, m1 and flag_test inputs, also tied en_bias and precharge to fixed levels.
Merging the two kept both, so those two pins had two sources.

Fix
---

The fixed sources hold only the band, trim, n0, m0, m1 and flag_test, and
every control comes from the order (commit 5cfce82). tests/test_restart.py
builds a deck with every control in the order and fails on any name given
twice. A signoff sim of the bench at tt on that commit passed the settle deck.
