.. ------------------------------------------------------------------------------
.. datasheet.rst    beclocksynth datasheet
.. ------------------------------------------------------------------------------

=====================================================
beclocksynth 9.60/9.92 GHz integer-N LO synthesizer
=====================================================

beclocksynth multiplies a 320 MHz reference by 30 or 31 to a local oscillator
of 9.60 or 9.92 GHz in IHP SG13G2. It is a dual-path charge-pump PLL with an
HBT cross-coupled LC VCO on an off-block coil, a chain of four HBT CML 2/3
dividers and a control logic clocked at 80 MHz. In standby the band code and
the integral charge are held while the VCO, divider and pumps are off, and a
wake restarts the oscillator, the divider and the phase detector together on
one reference edge.

Every figure in this datasheet names the run that made it and its source.
"Schematic" means transistor blocks simulated in ngspice with junction areas
and estimated wire loads. The first divider cell div23_hs is drawn, and
"extracted" marks a figure of it alone on its layout's extraction
(capacitance only); the benches of the loop simulate its schematic, because
with the extraction their whole-core decks ran too long for a sign-off run.
"Model" means the sampled z-domain model with its parameters measured on the
schematic blocks at the corner.

1 Features
==========

* Two channels, 9.60 and 9.92 GHz (N = 30 or 31), from a 320 MHz reference.
* HBT LC VCO with a 5-bit switched capacitor bank, 32 bands 65.9 MHz apart
  at tt (vco bench, CI run of d077948, schematic), and separate proportional
  (vp) and integral (vi) varactors.
* Proportional pump of about 1.05 mA into 3.9 kΩ to vref with 0.63 pF of ripple
  capacitance, and integral pump of about 306 µA into 15 pF of cap_cmim (tt,
  pump bench, CI run of d077948, schematic).
* Loop bandwidth 7.18 to 7.74 MHz and phase margin of at least 66.3 deg at
  every corner (model bench, CI run of d077948, model).
* Binary band search over 256-cycle count windows of clk80, lock and
  loss-of-lock detection, and a phase flag self-tested before every lock.
* Standby with the band code, the restart trim and the integral charge held,
  and a restart cell that releases the divider and the PFD on one reference
  edge, with a 5-bit slip of whole VCO periods, a 5-bit delay trim and an
  early/late arbiter.
* CML LO output into 100 Ω differential, 599 mV peak-to-peak at tt and
  435 mV at ss_125 and 707 mV at ff_m40 (vco bench, CI run of d077948, schematic).
* Supplies 2.5 V (HBT blocks) and 1.2 V (CMOS blocks), each within 5 %, over
  -40 to 125 °C.

2 Block diagram
===============

The reference drives the restart cell and the logic clock divider. The
feedback path runs from the VCO through the divider chain and cml2cmos to the
PFD, and a second divide-by-4 gives fbclk to the band counter. After a
restart the slip cell counts the fb edges and sets the chain's modulus.

::

   ref 320 MHz --+--> restart --> ref_pfd --> pfd --up/dn--+--> cp_prop --> vp -- R -- vref
                 |     | start, div_rst, pfd_en   ^        +--> cp_int  --> vi -- Ci (held in standby)
                 |     v                          |                          +--> vi_mon --> low, high
                 |    vco <-- vp, vi, b[4:0]      fb        up/dn --> phase_flag --> wide
                 |     |   +--> outbuf --> lo_p, lo_n (100 ohm)
                 |     +--> div23_hs --> div23_ls x3 --> cml2cmos --+--> pfd
                 |                                                  +--> tspc_div4 --> fbclk
                 |                                                  +--> slip --> p0, p1 (N - 1), done
                 +--> tspc_div4 --> clk80 --> pll_ctrl (band, slip, trim, enables, hold, req)
   bias: bandgap, rppd-referenced currents and vref; lvlshift: 1.2 V enables to 2.5 V

3 Pins
======

3.1 Synthesizer core
--------------------

The core (subcircuit synth) has the pins listed below. Digital pins are 1.2 V
CMOS. The enables en_bias, en_rf, en_vco and en_out are level shifted to
2.5 V inside the core.

=============  ==========  =======================================================
Pin            Direction   Function
=============  ==========  =======================================================
ref            in          320 MHz reference, 1.2 V CMOS
en_bias        in          bias cell on (bandgap, vref and the low-power currents)
en_rf          in          RF-group bias currents (VCO, divider, cml2cmos, outbuf)
en_vco         in          VCO on
en_out         in          LO output buffer on
en_cp          in          both pumps and vi_mon on
hold           in          integral node held, cp_int isolated from vi
precharge      in          vi driven to vref during start-up
req            in          restart request, released on a reference edge
t0 to t4       in          restart delay trim, t0 the LSB
b0 to b4       in          VCO band code, b0 the LSB (code 0 is the highest band)
n0             in          channel, 0 for N = 30 (9.60 GHz), 1 for N = 31 (9.92 GHz)
k0 to k4       in          restart slip, cycles at N - 1 after the first fb edge, k0 the LSB
lo_p, lo_n     out         CML LO output into 100 Ω differential
vp, vi         analog      proportional and integral control nodes, for test only
low, high      out         vi below 0.44 V or above 0.76 V (vi_mon window)
early          out         first fb edge after a restart reached the PFD before ref_pfd
wide           out         phase flag, high for the clk80 cycle after a wide comparison
flag_test      in          phase flag self-test
fbclk          out         feedback divided by 4 (80 MHz in lock), counter clock
clk80          out         reference divided by 4, logic clock
vcc            supply      2.5 V, HBT blocks
vdd            supply      1.2 V, CMOS blocks
vss            supply      ground
=============  ==========  =======================================================

3.2 Control logic
-----------------

The control logic (module pll_ctrl) is clocked by clk80. It connects to the
core as the table below gives, and its register port is described in the
Register map.

=============  ==========  ======  ===============================================
Port           Direction   Width   Function and core pin
=============  ==========  ======  ===============================================
clk80          in          1       logic clock (core clk80)
fbclk          in          1       band counter clock (core fbclk)
rst_n          in          1       asynchronous reset, active low
en             in          1       enable, ORed with its CTRL register bit
standby        in          1       standby request, ORed with its CTRL register bit
chan           in          1       channel request, ORed with its CTRL register bit
addr           in          4       register address
wdata          in          8       register write data
we             in          1       register write enable
rdata          out         8       register read data
locked         out         1       sequencer in LOCKED
lost           out         1       loss of lock seen, sticky
cal_fail       out         1       calibration failed, sticky
band           out         5       core b4 to b0
n0             out         1       core n0
slip           out         5       core k4 to k0
en_bias        out         1       core en_bias
en_vco         out         1       core en_vco
en_div         out         1       core en_rf
en_cp          out         1       core en_cp
en_out         out         1       core en_out
hold           out         1       core hold
precharge      out         1       core precharge
restart_req    out         1       core req
flag_test      out         1       core flag_test
trim           out         5       core t4 to t0
early          in          1       core early, synchronised to clk80
vi_low         in          1       core low, synchronised to clk80
vi_high        in          1       core high, synchronised to clk80
wide           in          1       core wide, synchronised to clk80
=============  ==========  ======  ===============================================

4 Operating conditions
======================

The synthesizer is specified over the ranges below.

=========================  =====================  ==========================
Condition                  Range                  Note
=========================  =====================  ==========================
vcc                        2.375 to 2.625 V       2.5 V within 5 %
vdd                        1.14 to 1.26 V         1.2 V within 5 %
Temperature                -40 to 125 °C
Reference                  320 MHz                1.2 V CMOS
Coil Q at 9.6 to 9.92 GHz  10 to 12               off-block pi model
LO load                    100 Ω differential
=========================  =====================  ==========================

Every specification row is judged at the three sign-off corners of the table
below. The corner crossings (slow and cold, fast and hot at low supply,
passives against transistors) are run outside sign-off and described in the
document "beclocksynth corner crossings".

=========  =======  ========  ========  =====  =============  ======
Corner     Process  vdd (V)   vcc (V)   °C     res, cap, hbt  Coil Q
=========  =======  ========  ========  =====  =============  ======
tt         tt       1.20      2.500     27     typical        11
ss_125     ss       1.14      2.375     125    wcs            10
ff_m40     ff       1.26      2.625     -40    bcs            12
=========  =======  ========  ========  =====  =============  ======

5 Specification
===============

The table below is from the CI run of d077948; section 11 gives the rows
measured since.

.. include:: datasheet_rows.rst

6 Typical characteristics
=========================

6.1 VCO tuning
--------------

Figure 1 shows the ends of every band at the three corners. At tt the bands
step by 65.9 MHz, 9.60 GHz falls in band 17 at vi 0.616 V and 9.92 GHz in
band 12 at vi 0.570 V, with Kvi 505 MHz/V and Kvp 284 MHz/V. At ss_125 the
step is 68.2 MHz, with Kvi 560 MHz/V and Kvp 338 MHz/V, and at ff_m40
64.5 MHz, with Kvi 434 MHz/V and Kvp 251 MHz/V (vco bench, CI run of d077948,
schematic). Coverage gives vi as a share of the integral control range, 0.40 to
0.80 V.

.. figure:: figures/vco_tuning.png

   Figure 1. Band ends at vi 0.40 and 0.80 V (vp 0.60 V), codes 0 to 31, at
   tt, ss_125 and ff_m40. vco bench, CI run of d077948, schematic.

6.2 Lock transient
------------------

The loop bench compares the phase error of the transistor loop with the
model's after a 20 ps step from its lock point (Figure 2). The loop settles to
an error ratio of 0.180, 0.147 and 0.158 at tt, ss_125 and ff_m40, and the
model follows it within 10.03, 13.72 and 10.21 % (loop bench, CI run of
d077948, schematic loop and model).

.. figure:: figures/lock_transient.png

   Figure 2. Phase error by reference cycle after the 20 ps step, transistor
   loop and model, at tt, ss_125 and ff_m40. loop bench, CI run of d077948.

6.3 Layout of div23_hs
----------------------

The first divider cell is drawn from the kit's PCells by a klayout.db script,
in two mirrored rows of latch slices about a central clock entry, with the
followers and gate reference over the output latch. It is DRC clean in the
kit's deck and matches its schematic (97 devices, 13 ports), and its
extraction holds 924 fF of wiring on 56 012 µm² (signoff run of
signoff/div23_hs.toml on commit c7e4dc8; the area is the same in the CI run of
d077948). Loaded by a div23_ls and driven
through a copy of the VCO's divider follower at 0.36 V peak-to-peak, it
divides by 2 and by 3 up to 15.75, 11.75 and 16.5 GHz at tt, ss_125 and
ff_m40 (divhs bench, 0.25 GHz steps, the last the top of the search, CI run of
d077948, extracted), against 11.5 GHz.

.. figure:: figures/div23_hs_layout.png

   Figure 3. Layout of div23_hs with its ports, from build/layout/div23_hs.gds
   of commit d077948.

7 Timing
========

7.1 Cold start
--------------

After enable the sequencer settles the bias, starts the oscillator and the
divider, searches the band, acquires lock, searches the restart slip and
delay by short standby and wake trials, and then locks. The table gives the
entry time of each state of a cold start on the 9.60 GHz channel (model bench
at tt, CI run of d077948, logic RTL in Icarus around the model on schematic
blocks). The 9.92 GHz channel enters every state at the same times. Figure 4
shows the same run.

=========  ==============  ============  ============================================
State      Entered (µs)    Lasts         Core controls asserted
=========  ==============  ============  ============================================
BIAS       0.066           5.00 µs       en_bias, precharge
START      5.066           100 ns        en_bias, precharge, en_vco and en_rf from
                                         25 ns, req from 50 ns
SEARCH     5.166           29.51 µs      en_bias, en_vco, en_rf, precharge, req
ACQUIRE    34.678          3.23 µs       en_bias, en_vco, en_rf, en_cp, req,
                                         flag_test for one cycle at entry
TRIM       37.903          1.36 µs       nine trials of 20 clk80 cycles, each a
                                         held standby and a wake
WAKE       39.266          0.56 µs       as in relock (section 7.2)
LOCKED     39.828                        every enable (en_out included), req
=========  ==============  ============  ============================================

The loop settles to 1 ppm and 10 ps at 39.97 µs, against the 50 µs of the
specification. ACQUIRE gives up after 10 µs and enters FAIL with cal_fail set.
In this run the trim search ends at code 31, the end of its range, so
cal_fail is set although lock is reached (section 11).

The run was made before the slip counter, when TRIM ran seven trials of
15 clk80 cycles, and its TRIM time is kept in the table. The nine longer
trials of the slip and delay search make TRIM last longer, so WAKE and LOCKED
are now entered later than the table gives.

7.2 Standby and relock
----------------------

Entering standby, hold is asserted on the first clk80 cycle and en_cp and
en_vco fall one cycle later. clk80 is gated to the band counter, the search
and the lock detector two cycles after entry. en_bias stays on in standby.

On wake every enable is asserted at the first clk80 edge. hold opens one
cycle later and req rises a cycle after that, so the restart cell releases
the divider on the next reference edge.

The first fb edge after the release comes about 1.1 ns early, further than
the delay trim reaches, so the slip cell takes whole VCO periods out of the
cycles after it. The cell counts the rising fb edges after the release and,
while the count differs from the slip k on k0 to k4, sets the divider chain
to N - 1. Each of the k output cycles after the first fb edge is then one VCO
period short, about 100.8 ps at 9.92 GHz, and every later fb edge comes k
periods earlier. done rises on the falling fb edge once the count matches,
and the restart cell holds the PFD enable until two flip-flops on the falling
reference edge have taken done over. The first comparison therefore comes
k + 2 reference cycles later than with no slip. With k = 0, done is high
through reset and nothing slips. The logic searches the slip and the delay
trim in TRIM and refreshes them at each wake, as the Register map describes.

The table gives the slowest of the eight relock cases of the model bench at
tt (relock_0_vi_low_dn3, CI run of d077948, model on schematic blocks), timed
from the fall of standby. That run was made before the slip counter.

==================================  ===========
Event                               Time (ns)
==================================  ===========
every enable, flag_test             9.4
hold released, flag_test low        21.9
req                                 34.4
First compared phase error          43.8
LOCKED                              596.9
Settled to 1 ppm and 10 ps          790.6
==================================  ===========

The first compared error is -1136.6 ps, beyond the 8 ps of the restart
budget, so the loop must pull in a phase error of about a nanosecond and
relock takes 790.6 ns against the 500 ns of the specification. If lock is not
found within 5 µs of wake, the sequencer returns to ACQUIRE.

.. figure:: figures/timing.png

   Figure 4. Sequencer states of the cold start of section 7.1, and the
   controls of the slowest relock at tt. model bench, CI run of d077948,
   logic RTL in Icarus around the model on schematic blocks.

8 Power
=======

Locked at 9.92 GHz the core and the logic draw 70.20 mW at tt, against 80 mW,
and 6.14 mW in standby, against 3 mW (power bench at tt, CI run of d077948,
schematic, logic estimate included). The power bench runs the whole core with
each block's supply on its own source; the tables give its split by block.

==============================  ===========  ============
Block                           Locked (mW)  Standby (mW)
==============================  ===========  ============
divider chain (four 2/3 cells)  25.692       4.101
VCO                             23.578       0.032
output buffer                   11.595       0.000
bias                            3.772        1.239
cp_prop                         1.748        0.011
cml2cmos                        0.852        0.000
pfd                             0.612        0.029
cp_int                          0.564        0.104
restart                         0.130        0.127
vi_mon                          0.070        0.070
tspc_div4 (both)                0.028        0.014
phase_flag                      0.019        0.005
lvlshift                        0.000        0.000
logic, estimate                 1.542        0.408
total                           70.202       6.140
==============================  ===========  ============

Against the budget of the plan, the blocks group as below (same run).

=================================================  ===========  ============
Block                                              Budget (mW)  Locked (mW)
=================================================  ===========  ============
VCO core and buffers                               25.0         23.58
divider chain and cml2cmos                         27.5         26.54
output buffer                                      12.5         11.60
bias core and vref                                 1.5          3.77
pumps, dump and hold buffers, vi_mon               2.0          2.38
PFD, TSPC dividers, restart, phase flag, logic     1.5          2.33
total                                              70.0         70.20
=================================================  ===========  ============

The bias cell and the logic are over their shares, and the total is within
the 80 mW of the specification. The logic's figures (1.54 mW locked, 0.41 mW
in standby now that clk80 is gated) are estimates from its yosys netlist on
the typical Liberty by OpenSTA, with ideal clocks, no wires and 0.1 toggles a
clk80 cycle. The routed netlist of the flow reads 2.05 mW locked at tt with
its clock tree (OpenSTA on the flow's 6_final.v and 6_final.spef at commit
04d731c, typical Liberty, the same activity).

9 Jitter
========

The integrated jitter from 10 kHz to 100 MHz, reference excluded, is an
estimate: ngspice has no periodic noise analysis and its devices are silent in
transient, so each source's noise comes from .noise of the devices at their
bias points and from simulated sensitivities, carried through the loop
transfer of the model. The table gives each source at each corner (model
bench, CI run of d077948, model on schematic blocks).

==========================  ========  ===========  ===========
Source                      tt (fs)   ss_125 (fs)  ff_m40 (fs)
==========================  ========  ===========  ===========
VCO tank and core           37.60     56.48        31.61
VCO bias ladder             43.21     50.60        29.90
cp_prop                     27.84     48.50        15.78
cp_int                      23.17     32.53        16.63
filter resistor             13.82     19.63        10.31
vref                        24.82     28.52        19.06
divider chain               31.99     44.33        23.19
cml2cmos                    27.50     39.78        20.38
PFD                         17.76     29.44        10.83
Total (root sum square)     86.57     121.55       62.92
==========================  ========  ===========  ===========

The free-running VCO reads L(1 MHz) = -109.3, -105.4 and -109.9 dBc/Hz at tt,
ss_125 and ff_m40 in the same run. Every figure is far inside the 1.5 ps limit
and the 1.1 ps stretch goal at tt. Figure 5 shows the output phase noise by
source and the integrated figures.

.. figure:: figures/jitter_by_source.png

   Figure 5. Output phase noise and integrated jitter by source, reference
   excluded. model bench's estimate, CI run of d077948, model on schematic
   blocks.

10 Registers
============

The registers of pll_ctrl (control, status, band, slip and trim overrides,
search and lock detector settings) are described in the Register map.

11 Limitations
==============

The items below stand open. Each gives the best figure recorded and its run.

11.1 Unmet rows of the specification
------------------------------------

==================  ==================================================================================
Row                 Limitation and best figure
==================  ==================================================================================
relock              Relock takes 821.9, 1009.4 and 806.3 ns at tt, ss_125 and ff_m40 (model bench,
                    CI run of dc3cc56, model on schematic blocks), against 500 ns. Every cold
                    start ends without cal_fail. The VCO's wake drift holds every case near 800 ns,
                    and at ss_125 and ff_m40 the first counted tank edge also moves a whole VCO
                    period with temperature. In that run the 2/3 cells had switched standby
                    branches, since taken out, which moved the restart edge by under 0.03 ps.
restart_phase       The first compared error at the wake after calibration reads -12.20, -16.06
                    and -10.30 ps from the lock point at tt, ss_125 and ff_m40 (model bench, CI
                    run of 12ee2a4, restart path on transistors), against ±8 ps. The arbiter and
                    the trim aim at zero skew of the first edges, while the loop locks at its
                    static offset.
static_offset       The lock point of PFD and pumps sits at +9.45 ps at tt, +10.06 ps at ss_125 and
                    +7.40 ps at ff_m40 against ±4.5 ps (pump bench, CI run of d077948, schematic),
                    and at +12.95 ps at tt on the loop's own edge paths (pump bench, commit
                    ab49f25, schematic). Three recorded attempts.
restart_frequency   After 100 µs of standby the VCO wakes +14.44 ppm from its frequency before
                    standby at tt, against ±10 ppm (restart bench, CI run of d077948, schematic), and
                    +55.8 and +181.3 ppm at ss_125 and ff_m40 (CI run of 9a457f1). Seven recorded
                    attempts on the hold step.
hold_leakage        The held integral node leaks 65.1 pA at tt (restart bench, CI run of d077948,
                    schematic) and 267.9 pA at ff_m40, 7.4 pA at ss_125 (CI run of 9a457f1),
                    against 30 pA, mostly by gate tunnelling of the thin-oxide integral varactors.
                    Thick-oxide varactors read +1.3, -13.1 and +8.0 pA (commit 20bc2e8) but are
                    out. Two recorded attempts.
power_standby       Standby draws 6.14 mW at tt against 3 mW (power bench, CI run of d077948,
                    schematic), 4.10 mW of it in the divider chain. A gated header on each 2/3
                    cell read 2.077 mW in all (commit 2b19a4f) but was taken out, because the
                    restart edge then no longer followed the trim. Three recorded attempts.
==================  ==================================================================================

11.2 Parts not yet done
-----------------------

The release run of signoff/div23_hs.toml (signoff run --release, commit
db11a75) ended SIGNOFF PASS. The release run of signoff/pll.toml is not made:
it fails by its rule while any row stands on the pending list, and its five
faults, the model fault among them, would rerun the vco, pump and model benches
at three corners after the whole run. The rows and parts of sections 11.1 and
11.3 stand open.

11.3 Design limitations
-----------------------

==========================  ========================================================================
Item                        Limitation and best figure
==========================  ========================================================================
relock_trim_temperature     The restart latency drifts -7.3, -125.4 and -108.0 ps from -40 to
                            125 °C on the tt, ss and ff process (model bench, CI run of 12ee2a4,
                            schematic), and the reference path holds no replica of the divider and
                            cml2cmos delay. The trim is refreshed at each wake.
relock_offset_range         The relock cases cover vi near 0.55 and 0.65 V only, with 3 % pump
                            mismatch of either sign.
restart_wake_settling       From en_cp the pumps settle within 1 % in 18.1, 6.4 and 24.0 ns
                            (cp_int) and 23.7, 26.6 and 23.0 ns (cp_prop) at tt, ss_125 and
                            ff_m40, and their dump nodes within 2 mV in up to 76.8 ns, against the
                            25 ns before the first comparison (commit c4bbf3f, schematic).
vco_start_clamp             The VCO reaches full swing about 2 ns after en_vco with start still
                            low, so two identical wakes differ by 90 ps of latency at ss_125
                            (restart bench, schematic).
hold_leakage_125            At 125 °C with vi at 0.44 V the held node leaks 469 pA on the tt
                            process, 2979 pA on ff and 60 pA on ss, against the 30 pA of the relock
                            budget (model bench, CI run of d077948, schematic).
cp_int_icp_i                icp_i of the bias cell is sunk by a diode and costs 0.25 mW in run.
bias_standby                The bias cell draws 1.24 mW in standby at tt against its 0.9 mW budget
                            (power bench, CI run of d077948). A trimmed cell reads 1.07 mW in
                            scratch decks.
logic_power_estimate        The logic's power (1.54 mW locked, 0.41 mW in standby at tt, power
                            bench, CI run of d077948) is an OpenSTA estimate; the routed netlist
                            reads 2.05 mW locked (commit 04d731c).
==========================  ========================================================================

11.4 Verification coverage
--------------------------

==========================  ========================================================================
Item                        Coverage
==========================  ========================================================================
restart_corners             The restart bench's rows are judged at tt alone in sign-off. The last
                            figures at ss_125 and ff_m40 are restart_repeat +92.86 and -15.69 ps
                            against ±5 ps (first cut of the bench), restart_frequency +55.8 and
                            +181.3 ppm, hold_leakage 7.4 and 267.9 pA and bias_wake 3.3 and 11.1 ns
                            (CI run of 9a457f1, schematic).
restart_closed_wake         The closed wake with a running reference is outside sign-off. A cut-down
                            copy at tt read a first compared error of -1135.25 ps, and vi -95.32 mV
                            and vp -373.05 mV over five comparisons (commit 0477618, schematic).
lock_point_pump             The pump bench keeps its ideal-edge deck for static_offset and spur,
                            while the loop and model benches take the lock point on the loop's own
                            edge paths.
fault_model_row             The planted filter, pump and vco faults are caught (phase_margin 37.66
                            deg at tt, model; spur; band_overlap) but run at a release only.
div23_hs_in_loop            The benches of the loop simulate the schematic div23_hs, because with
                            its extraction the whole-core decks ran 1.6 to 2 times longer. On the
                            extraction the first restart error at tt is -554 ps against -1108 ps
                            (model bench, commit f09b2b1).
crossing_restart_ss_m40     At the crossing ss_m40 the restart bench's settle deck finds no
                            operating point, while the bias cell alone finds one in every state.
crossing_vco_klu            At ff_125 and ss_125_bcs the vco bench with KLU finds no operating
                            point. With the default solver every vco row is met.
crossing_static_offset      Static offset at the crossings is +8.98 ps (ss_m40), +9.93 ps
                            (ss_125_bcs) and +7.70 ps (ff_m40_wcs) against ±4.5 ps (ideal-edge
                            deck, schematic).
crossing_restart_frequency  Restart frequency at the crossings is +150.7 ppm (ff_125), +28.9 ppm
                            (ss_125_bcs) and +149.4 ppm (ff_m40_wcs) against ±10 ppm, and hold
                            leakage 304 and 244 pA at ff_125 and ff_m40_wcs, both before the
                            thick-oxide varactor trial and the matched hold driver.
==========================  ========================================================================
