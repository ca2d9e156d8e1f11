Stage gain at the slow corner is below its budget bar
=====================================================

The start-up budget asks for a differential negative conductance of 7 mS a stage at the slow
corner in the low range, twice the line loss. The gm bench gives 6.1 mS at typical and 5.9 mS at
slow (schematic).

Attempt one, recorded here, widened the nmos pair from 24 um to 36 and 48 um in a copy of the
cell. At slow this gave 6.4 and 6.7 mS, with 20 and 36 fF more on every line node, so it was not
kept. The row stays open with its best figure. Start-up itself is inside its row with margin: the
low range reaches 90% of its amplitude 6.8 ns after enable at the slow corner (osc_low, signoff run,
schematic).

With the tails mirroring the reference 20 times instead of 21.25, to keep the typical supply
current near its plan, the slow figure is 5.8 mS (signoff run on the drawn core, gm bench,
schematic stage). Start-up in the low range at slow stays at 6.8 ns on the extracted core.
