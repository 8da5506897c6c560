Divider chain and cml2cmos: datasheet
=====================================

1 Design
--------

The feedback divider is a chain of four 2/3 cells in the style of Vaucher.
div23_hs is the first cell and takes the VCO directly. Cells 2 to 4 are the
same div23_ls cell. The division ratio is N = 16 + 8 p3 + 4 p2 + 2 p1 + p0,
so p3..p0 = 1110 divides by 30 and 1111 by 31.

Each cell holds four HBT CML latches. L1 and L2 form the divide-by-2 flip-flop
and L2 drives out. L3 and L4 are the end-of-cycle logic: L3 takes min AND q2
and drives mout, and L4 takes L3 and gives the swallow signal that L1 gates
with q2. L1 and L3 are transparent while clk_p is above clk_n, L2 and L4 while
it is below. The AND functions sit in the data stage of the latch as a
single-ended emitter-coupled gate against vref, the common mode of q2 taken
through two 10 kohm resistors. The latches have two levels only: the upper
level is driven straight from collector nodes and the clock pair from emitter
followers, so no AND gate adds a third level.

Tails are lv NMOS mirrors of the cell's own ibias, which leaves the tail node
free to sit at 0.4 V. Loads are rppd, set for a 300 mV swing. The outputs
out_p and out_n are emitter followers that drive the next cell's clock pair
directly. mout is the collector node of L3.

div23_hs takes clk through 0.3 pF MIM capacitors and biases the clock pair
at vcc - Vbe - 0.35 V through 5 kohm, so the VCO's DC level does not matter.

The chain's fb output is mout of the last cell. It is high for 15 of 31 input
cycles (14 of 30), a clean 320 MHz clock with one rising edge a period.
mout of the first cell is better timed but only one input cycle wide. The
last cell reads its own out_n as min, which is always below vref and so
always active.

cml2cmos shifts fb down by one Vbe and 0.6 V, compares the two sides in an lv
NMOS pair with a PMOS mirror load and drives out through three inverters.

2 Ports
-------

The ports of the cells are listed below, supplies excepted.

======== ============ ====================================================
Port     Cell         Use
======== ============ ====================================================
clk±     div23_hs     from the VCO, AC-coupled, 0.4 to 0.6 V p-p a side
clk±     div23_ls     from out± of the previous cell
min±     div23_*      modulus in, from mout± of the next cell (min_n used)
p        div23_*      1.2 V CMOS, 1 divides by 3 once per cycle of min
rst      div23_*      1.2 V CMOS, 1 holds all latches at 0
mout±    div23_*      modulus out, collector level (vcc to vcc - 0.3 V)
out±     div23_*      divided clock, emitter-follower level
ibias    all          100 uA sunk into an lv NMOS diode at about 0.65 V
fb±      divchain     mout± of cell 4, to cml2cmos in±
out      cml2cmos     1.2 V CMOS, rises with in_p - in_n
======== ============ ====================================================

3 Reset
-------

While rst is high, a clamp NMOS pulls the base of the reset current source
low, the node frc rises to 0.76 vcc, and a forcing transistor in each latch
takes the tail away from the clock pair. Its collector reaches q_p through a
cascode with its base at vcc, so every latch is held at 0 whatever the clock
does, and no HBT sees more than 1.6 V. frcp does the same for L4 and also
stays high while p is 0, so L4 never swallows. On release frc falls in about
0.2 ns and the chain counts from the all-zero state.

Every node keeps a DC path in reset and in operation (div-op-convergence). A
small hv NMOS with its gate on vcb bleeds 2 to 10 uA from the emitters of each
upper pair (ud, uh) and from each forcing cascode emitter (uf), and 100 kohm
rppd bleed the reset cascode emitters (x1, x2) and y2. The frc and frcp
dividers are set for 0.76 vcc with that load. The 50 uA clock-bias device has
0.35 V of rppd in its drain, so it sees at most 1.17 V (ff_m40). tspc_div4
grounds the nodes between its off devices while rst is high.

4 Results
---------

All figures are from schematic transients of the chain and cml2cmos, driven
from a sine source through 50 ohm a side (0.25 V amplitude, 1.6 V DC), with
100 uA bench sources for the bias inputs and 100 steps a cycle. The decks
were started from an initial condition with ramped supplies, before the bleeds
of section 3 were added. The figures taken since are listed after the tables.

The supply currents below include the 100 uA bias inputs.

========================== ======== ======== ========
Current                    tt       ss_125   ff_m40
========================== ======== ======== ========
div23_hs                   3.4 mA   3.2 mA   3.6 mA
div23_ls, each             2.25 mA
divchain from vcc          10.16 mA 9.72 mA  10.71 mA
cml2cmos from vcc          0.31 mA  0.30 mA  0.32 mA
cml2cmos from vdd          0.29 mA  0.21 mA  0.34 mA
========================== ======== ======== ========

At tt the divider takes 26.5 mW, of which 1.25 mW is the five bias inputs.
Alone at ss_125 and 11.5 GHz, div23_hs divides by 2 and 3 with latch tails
down to 0.25 mA and fails at 0.2 mA. The tails are 0.5 mA.

The input frequencies below were run with the chain. Each passing entry
showed the stated ratio on every fb period after reset.

======== ==== ============================== ====================
Corner   N    Divides correctly at (GHz)     Fails at (GHz)
======== ==== ============================== ====================
tt       30   8.9, 10.8                      none found
tt       31   8.9, 10.0, 10.8                none found
ss_125   30   12.5                           none found
ss_125   31   8.0, 10.0, 11.5, 12.5          13.5 (divides by 30)
ff_m40   31   8.0, 10.0, 13.5                none found
======== ==== ============================== ====================

No lower limit was searched. Except for the runs at 10.0 GHz and at 10.8 GHz
at tt, these runs were made with frc held at 0.78 vcc in reset instead of
0.76 vcc, which changes nothing once rst is low.

The timing at 10 GHz and N = 31 is given below, with rst falling 0.15 of a
cycle after a rising clock crossing. The out edges are into 10 fF and an
inverter.

================================================ ============= ============= =============
Figure                                           tt            ss_125        ff_m40
================================================ ============= ============= =============
clk falling edge to cml2cmos out rising edge     318 ps        419 ps        260 ps
of which cml2cmos                                223 ps        292 ps        188 ps
rst falling to the first fb rising edge          16 cycles     16 cycles     16 cycles
rst falling to the first out rising edge         18 cycles     19 cycles     18 cycles
out edges, 10 to 90 %                            46 and 39 ps  65 and 56 ps  34 and 29 ps
================================================ ============= ============= =============

The count after reset depends on where rst falls in the clock cycle. With rst
falling 0.15 of a cycle after a rising clock crossing, the first fb edge came
1.63 ns later, after 16 rising edges. With rst 0.5 cycle later, it came
1.68 ns later, after 17, so the first fb edge moved by a whole VCO cycle. The
release of frc is resolved by one clock edge, and a rst edge near that point
of the cycle can start the count either way. In the synthesizer the VCO is
clamped until rst falls, so the count must be taken again with the VCO's own
start.

A scan of every HBT in the chain and cml2cmos over the 10 GHz run gave a
largest Vce of 1.53 V at ff_m40 (reset cascodes, just after rst falls) and
1.44 V at ss_125 (forcing transistors of the first cell).

With the bleeds the decks start from a plain operating point in reset. The
cells then draw 3.4 mA (div23_hs) and 2.3 mA (div23_ls) at tt with their bias
input, 0.05 to 0.08 mA more than before. div23_hs alone divides by 2 and 3 at
11.5 and 14 GHz at ss_125 with 0.18 V amplitude a side (0.36 V p-p, the least
the VCO gives at that corner). With that drive the chain divides by 31 at 8.0,
11.5 and 12.2 GHz at ss_125 and fails first at 13 GHz, with two of three fb
periods of 30 (one of three without the bleeds, same drive). It divides by 31
at 11.5 GHz at ff_m40 (0.3 V amplitude) and by 30 at 10 GHz at tt. Over these
runs the largest Vce is 1.38 V (reset cascodes, ff_m40), and no thin-oxide
device of the chain sees more than vdd.
