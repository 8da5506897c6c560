Restart: arbiter decided at zero skew, not at the lock point
============================================================

Seen
----

The restart trim search and the refresh at each wake step the delay by the
arbiter's early, and the arbiter set early when the first fb edge after the
release reached the PFD before ref_pfd. The loop settles with fb about one
static offset after ref_pfd (path_lock_ps +9.36 ps at tt and +12.97 ps at
ss_125, model bench, schematic), so each wake began about one offset from
lock. restart_phase read -12.20, -16.06 and -10.30 ps at tt, ss_125 and
ff_m40 against 8 ps (CI run of commit 12ee2a4, schematic).

Cause
-----

The arbiter was symmetric, so it aimed the trim at zero skew of the first
edges. The static offset of PFD and pumps stayed above its budget after three
attempts (pump-static-offset.rst), so the trim target and the lock point
differed by that offset at every corner.

Fix
---

The arbiter now decides about the lock point. The set input of each arbiter
latch passes two inverters after the enable gate. On the up side the second
inverter drives two units of the restart delay line (pass gate switched on
and a 1.25/0.13 um NMOS gate), and on the dn side the same pass gates are held
off with their far side grounded, so the two sides differ by exactly two
switched units. The second inverter is 4.5/2.25 um, 1.5 times the delay
line's driver, so the skew is about 1.3 trim codes and follows the trim step
over process, supply and temperature.

The devices added to circuits/restart.spice are listed in the table below.

==========================  ========================  ===========================
Devices                     Size (W/L, um)            Reason
==========================  ========================  ===========================
xmp_sku1, xmn_sku1          2/0.13, 1/0.13            buffer after the up gate
xmp_sku2, xmn_sku2          4.5/0.13, 2.25/0.13       1.5 times the line's drive
xms_sku0..1, xmt_sku0..1    0.5/0.13 each             delay-line switches, on
xmc_sku0..1                 1.25/0.13 each            delay-line unit capacitors
xmp_skd1..2, xmn_skd1..2    as on up                  matched stages on dn
xms_skd0..1, xmt_skd0..1    0.5/0.13 each             switches off, far side vss
==========================  ========================  ===========================

The decision point is the fb-minus-ref_pfd offset at the PFD inputs below
which early is set, in the frame of the lock point. The arbiter bench
measures it at the corner. A placement deck gives the instants at which the
two latches are set, and their difference is a first estimate of the point.
Because the loaded up and dn edges couple, that estimate moves by about
0.2 ps per picosecond of offset (at ss_125 the placement deck, with fb
129 ps ahead, put it at 23.95 ps). A pair of cases 1 ps either side of the
estimate is run, and while both decide alike the next pair is placed at the
root of their balance line. Near the point the mutex takes longer to settle
(1.07 ns at ss_125), so those cases read early 3 ns after the edges. The
bench then places the first fb edge 20 ps before and 20 ps after the measured
point, and arbiter_sense counts the decisions against the sense early = 1
when fb led the point.

The model bench runs the same decks (``blocks.arbiter_point``) after its
block measurements, and the loop model sets early when the first compared fb
edge lies below ``Params.arbiter_point``. The logic reads early as the model
gives it, so its search and refresh converge on the measured point.

Results
-------

The table below gives the arbiter bench before and after the skew
(``signoff sim signoff/pll.toml arbiter --corner C``, schematic), beside the
lock point that the model bench measured on the loop's edge paths in an
earlier run. The bracket is the half-width of the pair that decided
differently.

==========================  ==============  ==============  ==============
Figure (ps)                 tt              ss_125          ff_m40
==========================  ==============  ==============  ==============
decision point, no skew     +1.19 +- 1.00   not run         not run
decision point, with skew   +9.28 +- 1.00   +13.15 +- 1.00  +6.04 +- 0.99
path_lock_ps (model bench)  +9.36           +12.97          not run
sense_errors                0               0               0
run minutes (CPU minutes)   4.34 (5.10)     9.79 (7.63)     6.45 (7.59)
==========================  ==============  ==============  ==============

The arbiter bench at tt ran on commit c6c5f68, whose bracket cases read early
1 ns after the edges, and at ss_125 and ff_m40 on commit be66dff, which reads
them after 3 ns. The skew moves the decision point by +8.09 ps at tt, about
1.4 trim steps.

The model bench at tt (``signoff sim signoff/pll.toml model --corner tt``,
commit be66dff, model on schematic blocks) measured the figures below in one
run.

==========================  ==========
Figure at tt                Value
==========================  ==========
path_lock_ps                +9.46
arbiter_point_ps            +9.28
arbiter_bracket_ps          1.00
arbiter_from_lock_ps        -0.18
trim_step_ps                5.77
cold_wake_error_9920_ps     -3.22
restart_slip_error_ps       -5.35
relock_ns                   490.6
==========================  ==========

restart_phase (restart_slip_error_ps) is the transistor deck's error at the
cold start's codes (slip 20, trim 9), -17.80 ps, less the model's -15.68 ps
for the same deck, plus the model's -3.22 ps at the wake. The run took 63.4
minutes on a loaded machine and 75.2 CPU-minutes of ngspice, of which the
arbiter's three decks took 2.1. ss_125 and ff_m40 were not run on the model
bench.

The planted fault restart_mutex_side, which takes early from the reference
side of the mutex, still applies with its hunk moved to the mutex's new
lines. On a patched copy of commit be66dff the arbiter bench at tt found the
decision point at the same +9.28 ps with early inverted, and sense_errors
read 2 (signoff sim of bench arbiter at tt, schematic). ss_125 and ff_m40
were not run with the fault.

Limitations
-----------

The skew is fixed, while 3 % of pump mismatch moves the lock point by about
the mismatch times the reset pulse (196 ps at tt), some 6 ps. With the
params of the model bench run above and the up current 3 % high or low, the
model's cold start at 9.92 GHz ends with its last wake +2.63 and -9.27 ps
from the lock point (lock point +3.58 and +15.53 ps, scratch rerun of the
logic's cold case on that run's params). The search ends on the last code
whose edge still leads the decision point, so the wake that ends a cold
start lies up to one trim step before it, and the refresh at each later wake
moves it a code either way. With mismatch of either sign the first error can
therefore reach the mismatch's shift plus one trim step, beyond 8 ps, until
the lock point's sensitivity to mismatch comes down.
