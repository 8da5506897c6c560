VCO bench: band-end decks stopped on convergence
================================================

Seen
----

The vco bench (schematic, with a stand-in clock pair for div23_hs) at tt
stopped in band_03_40 with "Timestep too small" at 9 fs, naming node vi, which
was then driven through 1 kohm with nothing else on it but the varactor
channels. Once the loop filter capacitances were on vi and vp, later runs
stopped in band_12_40 and band_06_40 at 9 to 10 fs, naming vss#branch, the
0 V source that tied the deck's vss to ground. With div23_hs in place of the
stand-in, band_02_40 failed its operating point (gmin and source stepping
failed, trouble with xbias.xq1). Under signoff, with every cell of the bench,
band_00_40 and band_01_80 failed their operating point as well. Other band
ends of the same runs went through.

Cause
-----

The first steps after the operating point, or the operating point itself, did
not converge in a few decks. The deck named changed with the band code and
with the cells, so no single node is at fault. band_06_40 ran through with
vss tied straight to node 0, and also unchanged at a 0.85 ps step. band_02_40
ran through with rshunt=1e9 and with a looser reltol, but not with more gmin or
source steps or with a nodeset on vbg and vref. band_00_40 ran through without
rshunt but failed with it, and band_01_80 ran through only with gmin=1e-10.

Fix
---

The bench places the loop filter capacitances on the control nodes (15 pF on
vi, 0.9 pF on vp) as in the loop, ties vss to node 0 without a source and sets
gmin=1e-10. A deck that still fails this way is rerun with rshunt=1e9 (1 Gohm
on every node), then at a 5 % shorter step with itl1=300, and the bench prints
a line for every rerun.

The gmin of 1e-10 and the rerun with rshunt=1e9 were later removed, because
the operating points they rescued failed on the forcing cascodes of the 2/3
cells (div-op-cascode-base). The rerun at a 5 % shorter step remains for a
deck that stops on "Timestep too small" after its operating point.
