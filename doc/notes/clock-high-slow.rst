Output levels of the ring at slow, high range
=============================================

Read cycle by cycle, the four outputs of the ring at the slow corner in the high range reach 91.8%
of vdd high and 6.5% low, so the lowest high less the highest low is 85.4% against the 90% of
clock_high (osc_high, extracted core with the schematic tap buffers, the CI run). The outputs never sit
at a level: they cross from 50% to about 92% in an eighth of a period, overshoot, and fall again. The
tap buffer's third stage does not swing the output stage's gate far enough past its trip point at
4.36 GHz and 1.08 V, so the output devices never turn fully on before the next edge. At 3.1 GHz the
same buffer gives 95.5% at slow.

Two changes were measured on a scratch copy of the cell (osc_high at slow, extracted core) and not
kept:

.. list-table::
   :header-rows: 1

   * - Change
     - Lowest high, highest low
     - Lowest high less highest low
     - Cost
   * - output stage 18 and 36 um behind 660 fF, third stage 8 and 24 um
     - 92.0%, 5.7%
     - 86.2%
     - more input load on the third stage, so little of the larger drive reaches the pin
   * - stage bias mirrored from the core's reference diode (2.4 um nmos at 0.26 um) instead of one rhigh
     - 93.0%, 6.6%
     - 86.4%
     - buf_offset_sigma 4.41 mV over 20 samples (4.51 mV with the mirror placed before the stages),
       against 3.29 mV with the rhigh in the CI run; see below

The mirror also raised the buffer bench at slow and 4.6 GHz from 51.7% to 60.4% and at typical from
89.9% to 90.3% (buf, schematic), as the slow corner then carries the typical current. Its offset run
is not a fair comparison: the bench for it also placed the reference diode ahead of the buffer, and
the kit draws each instance's mismatch in netlist order, so every device of the buffer drew other
values. On such a bench the unchanged cell gave 4.23 mV over 20 samples against 3.29 mV in the CI run,
so a 20-sample sigma moves by about a quarter with the draw, and the offset row's margin is smaller
than the CI figure shows. The mirror was left out for now, because no run on the same draws was made.
A larger output stage alone does not close the gap, because the limit is the third stage's swing into
the coupling capacitor and the output gates.
