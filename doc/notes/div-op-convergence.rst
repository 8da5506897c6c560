Divider chain: operating point fails at tt with cml2cmos
========================================================

Seen
----

A deck of divchain and cml2cmos at tt (hand deck full_tt_10_15, schematic)
stopped in the operating point: dynamic and true gmin stepping and source
stepping all failed, with NaN on every node. The same deck converged at
ff_m40. divchain alone converged at tt only through true gmin stepping, and
each cell alone needs gmin stepping. Raising gmin, rshunt = 1e12, KLU and
looser tolerances did not help, and neither did turning off self-heating.

Cause
-----

Not found. In reset many nodes are left between two junctions that carry no
current (the emitters of the upper pairs of every latch, and the cascode
emitters of the reset sources), which makes Newton's first steps poor.

Workaround
----------

The divider decks start the transient from an initial condition (uic) with
vcc, vdd and the bias currents ramped from zero over 0.3 ns. Starting from
uic with the supplies applied at once failed at 10.8 GHz with a timestep too
small in the first picosecond. A bench that includes divchain and computes an
operating point at tt may meet the same failure.

In the loop
-----------

The whole loop deck met the same failure at tt, with the bias cell and the
restart cell in place (signoff sim of bench loop, tt). KLU named fb_p and an
output follower node of div23_hs as singular. Ramping from uic is no remedy
there, because the bandgap and the vref filter need microseconds to settle.
The loop bench therefore solves the chain and cml2cmos alone, in reset, and
gives their node voltages to the whole deck as .ic. The operating point then
converges, and the chain is released from those values at the first time
step. The cause in the cells is still open.
