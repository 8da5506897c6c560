Extracted div23_hs: the chain's second output cycle after reset counts 30
========================================================================

Seen
----

With the extracted div23_hs in the vco bench, the chain deck at band 0 and
vi 0.80 at ss_125 counted 30, 31, 31 (miscount_bands 1, CI run of .ci/run on
commit 93c7d0c), where the schematic cell counts 31 in every cycle.

Study
-----

The chain deck of that case (chain_00_80 at ss_125, 10.65 GHz) was run twice
from the vco bench's folder of the CI run of .ci/run on commit db11a75: as
it stands, with the schematic div23_hs, and on a scratch copy whose div23_hs
was replaced by the extraction of the same run's div23_hs.toml (capacitance
only). The tank reaches full swing about 1.5 ns after start, and div_rst falls
at 0.83 ns in both.

.. list-table::
   :header-rows: 1

   * - Chain deck, ss_125, band 0, vi 0.80
     - fb edges (ns)
     - VCO periods between them
   * - schematic div23_hs
     - 2.537, 5.448, 8.361, 11.273
     - 31, 31, 31
   * - extracted div23_hs
     - 3.018, 5.838, 8.753, 11.667
     - 30, 31, 31

On the extraction the first fb edge after reset comes 0.48 ns (five VCO
periods) later than on the schematic, and the cycle from the first to the
second fb edge counts 30; every later cycle counts 31. The bench counts the
cycles that start after 2.5 ns, which on the extraction takes in that second
cycle.

Cause
-----

The miscount is in the chain's first cycles after reset, not in its steady
division: at 10.65 GHz and ss_125 the extracted cell divides by 31 once the
reset transient is over, as the divhs bench's fmax of 11.75 GHz at ss_125
leads one to expect. The extracted cell leaves reset later and takes one
swallow too few in the next output cycle. The same reset transient sets the
restart phase, which the extraction moves from -1108 to -554 ps at tt (review
finding L3), so the first counts after reset are the part of the chain that
the schematic does not predict.

Fix
---

Open. The steady division needs no change. The first counts after reset are
part of the restart repair (pending key restart_latency_range): a retimed
release of the chain, or a first count set by the modulus offset, must be
checked on the extracted cell. The vco bench keeps its window, so the
extraction's row would still read the second cycle.
