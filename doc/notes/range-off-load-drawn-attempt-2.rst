Range cell off load, attempt two: wider stripe pitch
====================================================

The switch halves were drawn by script rather than by the PCell, so that the source and drain
stripes could sit further apart than the 0.51 um minimum pitch. Drawn at 0.51 um, the copy gives the
same 184.7 fF as the PCell. At a wider pitch the pa to pb coupling fell only by about 15% a finger
(16.7 fF for 32 fingers at 0.62 um, against 19.8 fF scaled from the PCell), while the drain area of
every inner stripe grew by 29% with the diffusion between gates.
The net gain was nil (range bench, slow, extracted).

======  =======  ========  ========
pitch   fingers  coff_ff   q_branch
======  =======  ========  ========
0.62    32       160.4     23.3
0.69    30       155.6     22.0
0.81    26       145.9     19.3
======  =======  ========  ========

The 0.69 um, 30-finger copy passed DRC and LVS and gave 151.3, 155.6 and 147.0 fF at typical, slow
and fast, with a branch Q of 22.0 at slow, at most 0.99 V across plates and channel and at most
1.33 V across a gate oxide. It misses the row by 26 fF and was not kept.
