Model bench: band figures printed as zero
==========================================

Seen
----

The model bench printed band_00_ghz to band_31_ghz as 0.0000 at every corner,
while the band table it fitted from the same decks, and every model row built
on it, was right. The loop bench printed the band figures correctly.

Cause
-----

In model/blocks.py, measure() kept the band decks' frequencies in a list that
the trim table's first errors later replaced under the same name. The figures
were built after that, so each band figure was a trim code over 1e9 (0, 8, 16,
24 and 31 give 0.0000). The loop bench runs no latency decks, so the list was
never replaced there.

Fix
---

The band frequencies and the trim table's first errors have their own names,
and tests/test_model_blocks.py runs measure() on stubbed decks of a known LC
bank and checks that the printed band figures are that bank's frequencies.
The test fails on the former code with every band figure at 0.0000.
