Benches: operating point fails at ss_125 and ff_m40
===================================================

Seen
----

In the first whole sign-off run, the vco bench stopped at ss_125 (deck
band_03_40) and ff_m40 (deck band_00_40): dynamic and true gmin stepping,
source stepping and the transient operating point all failed, after the
bench's own reruns with rshunt = 1e9 and itl1 = 300. The pump bench stopped
at ff_m40 in its VCO gain deck (gains) and in one mismatch sample at tt
(deck band_08) with a time step too small at the first picoseconds, on the
branch of the ground source. All these decks hold the VCO with the bias cell
and div23_hs as its load.

After the divider fix (div-op-convergence) the vco bench stopped once more at
ss_125 in band_00_40 (signoff sim vco at ss_125, schematic), every rerun
included.

Cause
-----

The first failures share the cause of div-op-convergence: in reset the 2/3
cells left the emitters of their upper pairs and the reset cascodes without a
DC path.

The band-end decks held div23_hs alone, dividing by 2 with rst and p low, and
the VCO's start clamp keeps the tank still while the operating point is found.
The AC-coupled clock inputs then sit at one level, every latch is half
transparent, and the L1 and L2 loop has no single operating point. Newton met
that state in band_00_40.

Fix
---

The band-end and target decks now hold div23_hs in reset for the operating
point and release it 0.8 ns into the run, as the chain decks do and as the
restart cell does in the synthesizer. band_00_40 at ss_125 then converged by
dynamic gmin stepping with no options. The bench also solves divchain and
cml2cmos in reset with plain ``op`` at its corner before the sweep and prints
how that operating point was reached.

The reruns with rshunt = 1e9 and itl1 = 300 hid a divider that had no
operating point of its own in reach of gmin stepping (div-op-cascode-base).
Since that fix the bench runs every deck with ngspice's default solver
settings, without the gmin of 1e-10, and prints how many decks reached their
operating point by each method. A deck that stops on "Timestep too small"
after its operating point is rerun once at a 5 % shorter step.
