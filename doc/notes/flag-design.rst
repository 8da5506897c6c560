Phase flag
==========

1 Design
--------

The phase flag (phase_flag) watches the PFD outputs up and dn and tells the
logic, on wide, that a comparison was far from lock. Both pulses of a
comparison end on the one PFD reset, so the longer pulse outlasts the reset
pulse trst by exactly the time it is high alone, which is the compared error.
The cell measures that lone time, so its threshold does not move with trst
(135 ps at ff_m40 to 280 ps at ss_125) and needs no replica of the reset path.

Each input drives two small inverters. One of them, followed by a second
inverter, gives a copy of the pulse two stages late. The other gives an
inverted copy one stage late, and its weak NMOS (0.4 um) makes it fall later
still. One stack of two NMOS devices pulls setn low while the late copy of up
is high and dn has not yet arrived, and a second stack does the same for dn.
A weak keeper holds setn in either state, so a lone pulse longer than the
threshold sets the latch and a shorter one leaves it as it was. The threshold
is a difference of gate delays, so it follows the process and temperature as
trst does, and it is about 30 ps at tt.

On every rising clk80 edge a static master-slave flip-flop takes the latch
and drives wide, and a pulse from three to six gate delays after the edge
clears the latch. A wide comparison anywhere in a clk80 cycle therefore holds
wide high for the whole of the next cycle, as logic/loop.py presents the
model's flag to pll_ctrl. The model's wide_margin, the width beyond trst at
which a pulse counts as wide, corresponds to the cell's threshold.

A test input (flag_test) lets the logic see a flag stuck low. It pulls setn
low through two NMOS devices in series, one gated by flag_test and one by the
inverted clk80, so the latch is set only while clk80 is low. A test held by
the logic for one clk80 cycle thus never fights the clear and gives wide high
for exactly the next cycle, as a wide comparison would. pll_ctrl tests the
flag at the start of WAKE and of ACQUIRE (logic-flag-self-test.rst).

The ports of the cell are listed in the table below.

==========  =========  =====================================================
Port        Direction  Function
==========  =========  =====================================================
up, dn      in         PFD outputs, each loaded by two inverter inputs
clk80       in         logic clock, ref / 4 from tspc_div4
flag_test   in         1 for one clk80 cycle sets wide for the next, from pll_ctrl
wide        out        1 for the clk80 cycle after one that held a wide pulse
vdd, vss               1.2 V supply
==========  =========  =====================================================

2 Timing in the synthesizer
---------------------------

clk80 rises 0.33 ns after a reference edge at tt, and ref_pfd follows the same
edge by the restart cell's delay (0.51 ns at tt with trim 16). ref_pfd
therefore comes 0.18 ns after clk80 at tt, 0.25 ns at ss_125 and 0.11 ns at
ff_m40 (flag bench calibration decks), and the trim moves it by at most
64 ps. The PFD pulses reach the cell about 0.3 ns after ref_pfd at tt, and the
clear ends 0.23 ns after clk80 (scratch deck, schematic).

ref_pfd takes part in every comparison, so every lone pulse ends after the
clear of its own clk80 cycle, and none is lost. A lone pulse that begins
before a clk80 edge and ends after the clear, which needs an error of most of
a reference period, is reported in both cycles.

3 Measured figures
------------------

The flag bench (``signoff sim signoff/pll.toml flag --corner C``) runs the
PFD, both pumps and the filter, with fb from cml2cmos and ref_pfd with the
restart cell's timing (flag-bench-ref-path.rst). It steps the compared error
fb - ref_pfd from 0 to 80 ps in 5 ps steps with fb leading and then lagging,
one clk80 cycle a step, and reads wide in the following cycle. A short deck
of the cell on a disabled PFD holds flag_test high for one clk80 cycle, from
0.3 ns after a clk80 edge, and reads wide in the four cycles that follow the
first. The row phase_flag counts the cycles in which wide breaks the rule of
no flag up to 10 ps and a flag from 50 ps on, a missed test and every cycle
of the test deck but the answer in which wide is high. It must read 0 at
every corner.

The table below gives the schematic figures. The threshold is the least
flagged step of each sign, error_miss_ps is the largest difference
between a compared error and its step, clock_guard_ns the least time from a
clk80 edge to a comparison, and the load is the charge of a whole rise on
each input over vdd.

==================================  ==========  ==========  ==========
Figure                              tt          ss_125      ff_m40
==================================  ==========  ==========  ==========
threshold_lead_ps                   30          35          20
threshold_lag_ps                    35          40          20
flagged_50ps                        1           1           1
flagged_0ps                         0           0           0
test_seen                           1           not run     not run
test_stray_cycles                   0           not run     not run
wrong_decisions                     0           0           0
error_miss_ps                       1.70        1.12        2.88
load_up_ff, load_dn_ff              5.75        5.49        6.04
clock_guard_ns                      0.182       0.263       0.127
run_minutes                         9.0         7.50        9.1
==================================  ==========  ==========  ==========

The tt column comes from commit c82282d, whose cell has the test input. The
ss_125 column comes from commit 9adf3c8 and the ff_m40 column from commit
deb828c, both on the cell before the test input was added. The ff_m40 run
stopped on the bench's first bound on the miss, and its figures were read
again from its own saved traces with the mended code
(flag-bench-tolerance.rst). Its run time is taken from the times of its
files. The lag threshold at tt read 30 ps at commit edbe8a1 and 35 ps with
the test input. A scratch deck of the cell alone at tt, with ideal pulses in
2 ps steps, flags from 34 ps with up leading and from 32 ps with dn leading
both with and without the test stack (0.5 um and 0.3 um), so the stack does
not move the threshold and the tt sweep decides close to its 30 ps step. The
threshold leaves 10 ps to the static offset at ff_m40 and 10 ps to the 50 ps
flag at ss_125 on the cell before the test input. The run times
are above the planned 5 minutes (flag-bench-run-time.rst).

The load is equal on up and dn, so the two PFD sides stay matched, but upb
and dnb carry none of it. Against the 250 fF of pump switch gates on up that
is about 2 %.

The model reads the thresholds of a corner through
``benches.flag.measured_thresholds(corner)``, which runs the bench's two
decks in the corner's folder and returns the lead and lag thresholds in
seconds.
