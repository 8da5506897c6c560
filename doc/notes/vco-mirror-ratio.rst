VCO: tail currents moved with the resistor corner
=================================================

Seen
----

With an rppd reference resistor and rsil emitter resistors in the tail and
follower mirrors, the hand decks (schematic, ideal 200 uA reference, bands 0, 16 and 31)
drew 7.4 mA from vcc at ss_125, 9.9 mA at tt and 12.9 mA at ff_m40.

Cause
-----

The mirrors are set by the ratio of their emitter resistors. rppd and rsil
have separate process corners and temperature coefficients, so the ratio moved
by about 25 % from corner to corner.

Fix
---

The reference resistors of the VCO and of outbuf are now rsil with the same
length as the output resistors, so each ratio is a ratio of widths. With the
core at 6 mA the VCO then drew 8.9 mA at ss_125, 9.7 mA at tt and 10.1 mA at
ff_m40.
