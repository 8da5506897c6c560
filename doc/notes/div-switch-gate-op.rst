2/3 cells: a resistor on the switch gate stops the power bench's operating point
===============================================================================

Seen
----

With the standby switch in the 2/3 cells and an rhigh of 0.5/200 µm from its
gate node enb to vcc (commit a44da43), the power bench at tt did not finish
within its 60 minutes (signoff sim of bench power at tt, schematic). Its
start1 deck, the plain core's operating point at the second preset, failed on
KLU at the bias cell's core transistor, then with the sparse solver's point
as nodesets, and converged on the sparse solver alone: 1260 CPU-seconds in
five tries, against 19.1 for start0. The locked deck then ran past the
limit. The same start1 deck with KLU converged by dynamic gmin stepping on
the cells of commit ea6a288, without the switch.

Cause
-----

Not traced to a device. The resistor was there to give enb a conductance of
its own under gmin stepping, as the earlier header needed
(doc/notes/div-header-gate.rst). Here enb is driven by the cell's own
inverter from en, and the start1 deck with only the two resistors deleted
converged on KLU by dynamic gmin stepping, as without the switch (scratch copy
of the deck from that run). Which whole-core decks miss their operating point
on KLU moves with any edit to the matrix (crossing_vco_klu in signoff/pending).

Fix
---

The resistor is out of both cells and of the layout. Without it the chain's
operating points in standby and in operation converge at tt, ss_125, ff_m40,
ss_125_bcs and ss_m40 (scratch decks, schematic), and the vco bench at tt
meets every row with the figures it read with the resistor: coverage 52.48
and 41.39 %, band_overlap 48.18 %, divider_range 0, lo_swing 588.8 mV, all 74
operating points by dynamic gmin stepping (signoff sim of bench vco at tt on
commit 0d9d3af, schematic, 1027.8 CPU-seconds in 75 runs). The power bench was
not rerun with this change.
