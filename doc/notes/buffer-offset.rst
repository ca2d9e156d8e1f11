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
