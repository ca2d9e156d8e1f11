Phase error of the schematic ring over mismatch
===============================================

The 100-sample mismatch run at typical on the schematic (doc/runs/mismatch.md, ``make mismatch``,
current tap buffer) missed the 8 degree phase row in three samples of the high range (worst 8.20
degrees) and one of the low range (8.06 degrees). Every sample ran clockwise.

The cause is not mismatch alone. The line model takes 57 fF off a7 and 54 fF off b7, because the
drawn core adds that much there through the crossover returns to stage 0 (doc/notes/core-line-load.rst).
The core's schematic carries no wire loads since the core was drawn, so on the schematic those two
nodes are short of capacitance and the taps move. Without mismatch the schematic gives 2.89 and 2.94
degrees, against 0.42 and 0.28 degrees on the extracted core (osc benches at typical), and the
mismatch adds to that offset. With the previous output stage of the tap buffer (offset 3.10 instead of
3.32 mV sigma) the same run gave 7.74 and 7.87 degrees.

No fix was made. The trim belongs to the drawn core, whose own mismatch rows give 3.98 and 3.94
degrees over 8 samples (signoff run, extracted). A wire-load estimate for the returns cannot go into
the core's schematic, because LVS compares that schematic with the layout. The 100-sample run on the
extracted core, which would settle the question, takes about 8 CPU-hours and was not made. The miss
stands in signoff/pending.
