Tap buffer mismatch above its bar
=================================

The buffer's offset bar is 3.5 mV sigma, about 0.4 ps of skew at 4.6 GHz with the bench's input.
The first cut gave 7.8 mV over 20 mismatch samples and the second 5.5 mV (buf_offset bench,
typical, schematic). Every switching stage adds its own trip-point mismatch as a delay error, 2.5
to 3.1 mV each in the second cut, and short devices also carry the kit's fixed length mismatch.
Without duty-cycle feedback, the first cut also amplified static offsets by the full dc gain, and
some samples stopped toggling.

Switching off parts of the kit's mismatch model showed that the second cut's skew came mostly from
length mismatch: the kit's 2 nm length sigma moves the current of a 0.13 um device near its trip
point by about 2%, and every stage added 2.7 to 3.3 mV. The third cut makes every device 0.2 um
long, which gives 3.28 mV sigma over the same 20 samples. The longer devices are slower, so the
third stage and the output coupling capacitor grew, and the cell takes 2.66 mA at typical against
2.2 mA before. With the bench's 0.6 V pp input at the slow corner the output reaches 87.5% of vdd,
short of the 90% bar, while the ring's own 1.0 V pp at slow gives 98%. A weak cross-coupled pair
between the sides cut the offset only to 4.5 mV and cost swing at slow, so it was dropped.

With the mismatch of every other transistor switched off, the pmos of the input stage gives 1.71 mV
sigma and the pmos of the second stage 1.51 mV over the same 20 samples (0.2 um output stage). The
nmos devices add little to the 0.55 mV that the passives give alone, and with only the first two
stages mismatched the offset is already 3.3 mV. The pmos of each early stage is a mirror of pbias,
and the input stage runs near its own pole at 4.6 GHz, so a current error becomes a phase error:
3% more current in one input-stage pmos moves that chain by 0.29 ps. Longer pmos devices in the
first two stages (0.3 um, widths scaled to keep the current) cut the offset to 2.44 mV, but they
raised the input capacitance from 33.8 to 46.3 fF and cost swing (88.8% at typical), so they were
not kept.

The offset bench folded each chain's delay into one period separately. Once a chain's delay came
near a whole period, a sample could fold its two chains differently and print a skew of a whole
period. The bench now folds the difference of the two delays into half a period on either side.
