PFD outputs too weak for the pump switches
==========================================

Seen
----

In the first pump bench run at tt (lock_+0fs), the up output of the PFD peaked
at 0.69 V and crossed 0.6 V for only 86 ps, while dn reached 1.04 V. vp settled
at 0.44 V instead of 0.60 V and vi fell by 2.3 mV a reference cycle, so the
offset search ended at +78 ps.

Cause
-----

The output inverters (2u/4u) had been sized against 30 fF in the PFD testbench.
up and upb each drive the gates of both pumps' PMOS steering switches (160 um
in all), about 250 fF, so a 150 ps pulse never turned the PMOS switches fully
over and part of the up current stayed in the dump path.

Fix
---

Each output now has a tapered chain ending in an 8u/16u inverter (three stages
for up and dn, four for upb and dnb). The PFD testbench loads up and upb with
250 fF and dn and dnb with 120 fF.
