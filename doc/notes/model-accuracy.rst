Model frequency in the high range
=================================

The real-number model takes the core's node admittance from a small-signal AC bench at the core's
operating point, with the ring stopped (bench/model/core.sp). Its frequency agrees with the
extracted ring within 0.4 to 0.8% in the low range, but it runs 1.2 to 2.1% slow in the high range,
and the error grows with the swing. The planning target was 1%.

.. list-table:: Model bench, first runs (signoff sim with the model bench, extracted core)
   :header-rows: 1

   * - Corner
     - Ring, high range
     - Model, high range
     - Error
     - Ring, low range
     - Model, low range
     - Error
   * - slow
     - 4.370 GHz
     - 4.319 GHz
     - 1.18%
     - 2.998 GHz
     - 2.988 GHz
     - 0.35%
   * - typical
     - 4.499 GHz
     - 4.434 GHz
     - 1.45%
     - 3.118 GHz
     - 3.106 GHz
     - 0.38%
   * - fast
     - 4.655 GHz
     - 4.559 GHz
     - 2.07%
     - 3.272 GHz
     - 3.244 GHz
     - 0.83%

The cause is the gain stage's large-signal behaviour, which a small-signal bench cannot see. In
the ring the line's mean level rises from the 0.557 V operating point to 0.645 V at typical in the
high range, because the dc-coupled pmos gates rectify the 1.8 V pp swing, and the stage's average
capacitance over a cycle is lower than at its operating point. In the low range the linear
cap_cmim of the range cell carries most of the node capacitance, so the error is smaller there.

A describing-function run was tried at typical in the high range: the extracted core alone, its 16
line nodes driven by a clockwise sine wave of 0.452 V at 4.5 GHz, and the fundamental of each
node's current taken over the last two periods. At the operating level (0.557 V) the core drew
20.8 mA and the ring equations gave 4.558 GHz (+1.3%). At the ring's own mean level (0.645 V,
read from the model bench's transient) it drew 13.4 mA, close to the ring's own current, and the
equations gave 4.521 GHz (+0.49%). So the large-signal admittance explains the error, but only at
the right level and amplitude. The model bench would have to search both, with two to four more
core transients per range and corner, to reach 1%. That was not done: the rows hold with margin
(3% against 2.07% at worst), and the search would add about 2 CPU-minutes a corner to CI. The
model's start-up and swing are estimates in any case (the datasheet says so).
