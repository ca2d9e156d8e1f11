Output checker: first reading on the design as built
====================================================

The clock outputs used to be judged by their peak-to-peak swing over the last 6 ns of a run, by a
0.5 ns window test at power-up, and by the first 20 pulses of ck0 alone after enable. A peak-to-peak
figure counts the overshoot at each edge, so a high that never reaches its level can pass, and none
of those tests saw the duty or the order of the four phases. They are replaced by one checker
(bench/levels.inc, used by bench/outputs.inc and bench/release.inc).

The checker finds every crossing of vdd/2 on each output inside the bench's window and judges every
complete high and low between two crossings. A high's level is the lowest voltage over the middle half
of its high time, so an edge's overshoot does not count, and a low's level is the highest voltage over
the middle half of its low time. Each high time and low time is compared with half a period, the
period being the median spacing of the rising edges of ck0 in the window. For every rising edge of ck0
that has a next one in the window, the first rising edges of ck90, ck180 and ck270 after it must follow
in that order, each later than the one before, and all before that next edge of ck0.

.. list-table:: Figures of the checker
   :header-rows: 1

   * - Figure
     - Meaning
   * - out_swing_pct
     - lowest high less highest low, over every cycle of the four outputs in the window, % of vdd
   * - high_min_pct, low_max_pct
     - lowest high and highest low, % of vdd
   * - time_err_pct
     - largest difference of a high or low time from half a period, % of a period
   * - order_ok
     - 1 when every ck0 cycle in the window passes the phase order
   * - powerup_ns
     - supply at its final level to the end of the last cycle of any output that misses 90% (high),
       10% (low), a time within 10% of a period, or the phase order, and not before every output toggles
   * - first_edge_ns, release_order, all_high
     - en to the first rising edge of any output, 1 when the first rising edges come in phase order,
       1 when all four outputs are above vdd/2 at one time
   * - first_width_err_pct
     - largest error of each output's first high after en against half a period
   * - width_err_pct, min_peak_pct, max_valley_pct
     - time error, lowest high and highest low over every output's pulses up to the end of its 20th
       high after the last output's first rising edge

Readings
--------

The runs below are of the design as it stood before the tap buffer and release changes: the
extracted core with its fingers merged, the schematic tap buffers and the line model. The osc benches
at typical and the disabled bench at typical and slow were run by `signoff sim`. Every figure below
comes from a plain ngspice run of the same deck, with signoff's kit lines and the same cells, whose
stored transient both the old and the new measurements read. The other corners and benches were run
the same way, because the tap buffer's circuit had changed in the work tree by then.

.. list-table:: Clock outputs in steady state (last 6 ns of the osc benches)
   :header-rows: 1

   * - Bench and corner
     - Old out_swing_pct (peak-to-peak)
     - New out_swing_pct
     - Lowest high, highest low
     - time_err_pct
     - order_ok
   * - osc_high, typical
     - 105.3%
     - 94.2%
     - 95.9%, 1.7%
     - 0.23%
     - 1
   * - osc_low, typical
     - 105.4%
     - 97.7%
     - 98.3%, 0.6%
     - 0.40%
     - 1
   * - osc_high, slow
     - 109.4%
     - 85.4%
     - 91.8%, 6.5%
     - 0.06%
     - 1
   * - osc_low, slow
     - 111.4%
     - 95.5%
     - 97.1%, 1.6%
     - 0.49%
     - 1
   * - osc_high, fast
     - 102.3%
     - 94.9%
     - 96.7%, 1.9%
     - 0.10%
     - 1
   * - osc_low, fast
     - 102.2%
     - 98.0%
     - 98.7%, 0.6%
     - 0.38%
     - 1

The phase error moves by less than 0.01 degree, because the lags are now the mean over every ck0
cycle in the window rather than over two edges (osc_high at typical 0.100 to 0.099 degrees, at slow
0.419 to 0.412 degrees).

In the high range at slow the outputs never sit at a level. They rise from 50% to 92% of vdd in about
an eighth of a period, peak at 104.7% and fall again, and the lows likewise reach only 6.5%, so the
lowest high less the highest low is 85.4%. The clock_high row (at least 90%, every corner) is
therefore missed at slow, where the peak-to-peak figure gave 109.4%. The four outputs agree within
0.1% on both levels, which points at the tap buffer's drive into 50 fF at 4.36 GHz and 1.08 V (the
weakness that buf_swing_slow records), not at one tap.

.. list-table:: First pulses after enable (disabled bench, high range, en at 20 ns)
   :header-rows: 1

   * - Figure
     - Typical, old (ck0)
     - Typical, new
     - Slow, old (ck0)
     - Slow, new
     - Fast, old (ck0)
     - Fast, new
   * - first_edge_ns
     - 1.58
     - 1.58
     - 2.33
     - 2.33
     - 1.14
     - 1.14
   * - release_order, all_high
     - not measured
     - 1, 1
     - not measured
     - 0, 1
     - not measured
     - 0, 1
   * - first_width_err_pct
     - not measured
     - 423%
     - not measured
     - 903%
     - not measured
     - 290%
   * - width_err_pct
     - 396%
     - 423%
     - 900%
     - 830%
     - 263%
     - 235%
   * - min_peak_pct
     - 100%
     - 95.5%
     - 91.5%
     - 78.4%
     - 100%
     - 96.7%
   * - max_valley_pct
     - 39.5%
     - 41.8%
     - 31.0%
     - 49.2%
     - 3.7%
     - 41.2%

All four outputs go high together after enable at every corner (all_high is 1). At typical their
first rising edges happen to come in phase order within 0.1 ns, so release_order reads 1 there, and
only all_high shows the fault. The window now starts after the last output's first rising edge, so the
wide first pulse moves from width_err_pct to first_width_err_pct. The enable_peaks row (at least 90%),
met at slow by the peak of ck0 (91.5%), is missed at slow by the middle-half level of the four
outputs (78.4%). At fast the old valley of 3.7% was the deepest point of each low of ck0. By the
middle-half level the lows of ck0 reach 14.8% and those of ck180 41.2%. The enable_pulses and
enable_valleys rows stay missed at every corner.

.. list-table:: Power-up with en tied high (powerup benches, slow)
   :header-rows: 1

   * - Bench
     - Old powerup_ns (0.5 ns windows)
     - New powerup_ns
   * - powerup_high
     - 10.5 ns
     - 17.5 ns
   * - powerup_low
     - 16.0 ns
     - 16.7 ns

In the high range at slow, single highs at 89.8 to 90.0% of vdd keep failing the 90% level until
23.0 ns, which moves powerup_ns from 10.5 to 17.5 ns. Both rows (at most 20 ns) are still met. In the
low range the last failing cycles, up to 22.2 ns, are lows whose times are 10 to 14% of a period off
half a period, some of them also above 10% of vdd.

.. list-table:: Eight periods from 2 ns after a range change (range benches, typical)
   :header-rows: 1

   * - Bench
     - Old phase_err_deg (last 4 ns)
     - New phase_err_deg (early window)
     - order_ok
     - out_swing_pct, time_err_pct
   * - range_down
     - 0.05 degrees
     - 0.77 degrees
     - 1
     - 97.7%, 1.7%
   * - range_up
     - 0.05 degrees
     - 0.27 degrees
     - 1
     - 93.8%, 1.2%

The range rows now read the phase error and rotation over the same eight periods as the frequency.
The phase error there is larger than at the end of the run, but well inside its row.

After a re-enable in the low range at slow (reenable_low), the last 6 ns read 95.3% where the
peak-to-peak figure gave 111.4%, with time_err_pct 0.44% and the phase order kept.

No circuit was changed for this note. Not run with the checker: reenable_high, the range benches at
slow and fast, the power-up benches at typical and fast, and any mismatch sample.
