Tap buffer mismatch above its bar
=================================

The buffer's offset bar is 3.5 mV sigma, about 0.4 ps of skew at 4.6 GHz with the bench's input.
The first cut gave 7.8 mV over 20 mismatch samples and the second 5.5 mV (buf_offset bench,
typical, schematic). Every switching stage adds its own trip-point mismatch as a delay error, 2.5
to 3.1 mV each in the second cut, and short devices also carry the kit's fixed length mismatch.
Without duty-cycle feedback, the first cut also amplified static offsets by the full dc gain, and
some samples stopped toggling. The row stays open while the chain is reworked.
