Integral pump mismatch under device mismatch
============================================

Seen
----

The pump bench at tt with mismatch samples 1 to 7 (first cut, source devices
1 um long for NMOS and 0.5 um for PMOS) gave mismatch_pct of -0.36, -0.43,
0.42, -0.13, -0.89, 0.37 and 1.91 %, so 3 sigma came to about 2.6 % against
the 3 % limit.

Cause
-----

The up current passes three mirrors (NMOS reference to NMOS copy, PMOS
reference to PMOS output) and the down current one. The PMOS devices ran in
weak inversion, where the current follows the threshold mismatch most
strongly.

Fix
---

The NMOS source devices are 2 um long and the PMOS source devices 1 um long at
the same width, which doubles the area and raises the overdrive. Twelve
Monte Carlo seeds of a cp_int DC deck at tt (mc.sh, ideal 100 uA reference)
give a sigma of 0.54 % and a mean of 0.43 %. With the bias cell, the pump
bench at tt with two samples gives -0.15 and -0.31 % (nominal 0.11 %). Droop at
ss_125 stayed below 0.8 %.

Later
-----

After the changes of pump-static-offset.rst, the pump bench at tt with its
ten mismatch samples (``signoff sim signoff/pll.toml pump --corner tt``,
schematic) gives mismatch_pct from -0.76 to +1.52 % with a sigma of 0.79 %,
so 3 sigma about the mean is 2.51 % against 3 %. All ten samples ran through.
Under the same samples the lock point with no added mismatch spreads from
-6.3 to +13.9 ps (sigma 6.2 ps), which the relock budget must carry.
