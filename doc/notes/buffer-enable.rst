Tap buffer left running while disabled
======================================

The tap buffer had no enable. While en was low its ac-coupled stages rested at their trip points, so
the outputs sat at 49% of vdd and the whole IP drew 4.60 mA (disabled bench, typical, schematic).
At enable (doc/img/enable_edges.png) all four outputs rose together about 0.25 ns after en and
stayed high for 0.4 ns, because the line's common-mode step passes through the ac-coupled chains.
They then stayed low for 0.6 ns, gave notched and partial pulses for about 0.5 ns while the line
grew, and toggled cleanly from about 1.9 ns after en. Over the first 20 pulses of ck0 the largest
error of a high or low time against half a period was 253% of a period.

Gating it took more than a switch, because every node of the chain must be back at its operating
point before the outputs may toggle, and the line itself needs a few ns to reach full amplitude.
The first three attempts below did not land. The supply header at the end of this note is the gate
as built.

A transmission gate between the output stage and the pin, with the pin pulled low, let the output
stage keep its own self-bias while the pin was held. It lost too much swing, reaching 59 to 92%
of vdd at typical, depending on the stage lengths, and 45 to 54% at ss, 85 C and 1.08 V (buf bench,
schematic). The gate conducts poorly near mid-rail at 1.08 V, and the output stage's own swing was
not rail to rail there.

A pmos header on the output stage with a pull-down on the pin, the stage's gate biased from a vdd/2
divider, and a release flip-flop clocked from that gate worked with en high from the operating
point. With a real enable edge the pmos gate bias then took tens of ns to recover. The bias device
(20 to 30 uA) must recharge six pmos gate coupling capacitors of about 0.8 pF in all, and each
stage's dc step at enable kicks the next stage's gates through their coupling capacitors, which
recover through 59 kohm and 24 kohm (time constants of 8 to 15 ns). Keeping the bias on and switching
each stage at its pmos source instead still left about 80% of vdd at the output 20 ns after enable
and 88% after 35 ns (typical). At the slow corner the flip-flop's clock inverter, fed from a gate that
swung only 0.35 V pp during the hold, never toggled, so the outputs were never released.

Holding the pin low also conflicts with the self-biased output stage, whose gate is biased from
the pin through 24 kohm. A held pin drags the gate to 0 V, and after release the gate slews back for
several ns while the pulses widen from zero, which is the runt that the hold was meant to remove.
Biasing that gate from a fixed level instead raised the offset (doc/notes/buffer-current-drive.rst).

Supply header
-------------

Every stage of the buffer and its bias device now run from a local rail (vbuf) behind one pmos
header of 600 um, whose gate is driven from a small inverter of en. A 1 um nmos on each output,
driven from the same inverter, holds the pin low while the header is off. With en low the buffer
draws only leakage, and its outputs sit at 0 V. The header drops about 10 mV at the typical 2.6 mA.
At 200 um it dropped 26 mV and cost 4% of swing at typical (buf bench, schematic). A capacitor on
vbuf made no difference, because the ripple on vbuf was already below 5 mV.

Because every node restarts from 0 V, the recovery is set by the resistors that bias the coupled
gates. The pmos gate resistors were cut from 59 kohm (rhigh l=20u) to about 12 kohm (l=4u), which
moved the input capacitance by 0.3 fF and left the offset at 3.10 mV sigma. At 6 kohm (l=2u) they
raised the offset sigma to 3.37 mV, most likely because the gates of both chains then couple through
the shared pbias node. The nmos and output self-bias resistors stay at 24 kohm. Cut to 12 kohm, they
load the stages and the swing at the slow corner fell from 92.8% to 61.2% (buf bench), although the
first pulses after enable improved. The header, inverter and hold devices are placed after the
stages in the cell, so the mismatch run draws the same values for the stage devices as before.

.. list-table:: Gated tap buffer in the ring (disabled, osc_high and osc_low benches, extracted core)
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Output level with en low
     - 0.0007%
     - 0.0010%
     - 0.024%
   * - IP current with en low
     - 0.397 mA
     - 0.312 mA
     - 0.493 mA
   * - Largest pulse width error, first 20 pulses
     - 491%
     - 902%
     - 269%
   * - Lowest peak, first 20 pulses
     - 100%
     - 64.9%
     - 100%
   * - Highest valley, first 20 pulses
     - 23.0%
     - 43.2%
     - 20.2%
   * - Output swing, high and low range
     - 106.7% and 108.6%
     - 101.5% and 113.2%
     - not run
   * - Phase error, high and low range
     - 0.08 and 0.03 deg
     - 0.40 and 0.28 deg
     - not run
   * - Supply current running, high and low range
     - 18.52 and 17.96 mA
     - 14.80 and 14.60 mA
     - not run

.. list-table:: Gated tap buffer alone (buf and buf_offset benches, schematic)
   :header-rows: 1

   * - Figure
     - Typical
     - Slow, -20 C
     - Slow, 85 C
   * - Output swing
     - 100.1%
     - 92.8%
     - 68.8%
   * - Input capacitance
     - 33.8 fF
     - 31.5 fF
     - 31.5 fF
   * - Supply current
     - 2.63 mA
     - 1.48 mA
     - 1.59 mA
   * - Offset sigma, 20 samples
     - 3.10 mV
     - not run
     - not run

The disabled rows are met at every corner, and the buffer's swing at slow and -20 C now meets its
row. The swing at slow and 85 C is unchanged. The first pulses after enable still miss their rows,
and at the slow corner they are worse than without the gate (902% against 607%). Every stage drain
rises to the rail within about 1.5 ns of en, because the nmos gates restart from 0 V and recover
through 24 kohm, and a self-bias loop has no gain while its drain sits at the rail. At slow the
outputs then stay high for about 2 ns, and their peaks reach full level only about 10 ns after en,
while the line is at full amplitude 2.5 ns after en. With 12 kohm self-bias resistors the slow
figures were 582%, 78.8% and 25.7%, at the cost in swing given above.

Output stage at 0.13 um
-----------------------

The shorter output stage of doc/notes/buffer-current-drive.rst also shortens the recovery after
enable at the slow corner. The first peaks now reach 90% of vdd at every corner, so the
enable_peaks row is met.
The first pulses still carry runts and wide lows, for the reasons above.

.. list-table:: Tap buffer with the 0.13 um output stage in the ring (disabled bench, extracted core)
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Output level with en low
     - 0.0008%
     - 0.0010%
     - 0.031%
   * - IP current with en low
     - 0.397 mA
     - 0.312 mA
     - 0.493 mA
   * - Largest pulse width error, first 20 pulses
     - 396%
     - 900%
     - 263%
   * - Lowest peak, first 20 pulses
     - 100%
     - 91.5%
     - 100%
   * - Highest valley, first 20 pulses
     - 39.5%
     - 31.0%
     - 3.7%

With the coupling capacitor left at 14 um the slow corner gave 813%, 86.7% and 48.8%.

Release gate
------------

A gate that holds each output low until the chain has settled, and releases it while the output
would be low, was tried and did not land. Each chain's output pmos sat behind its own 96 um header,
and a 1 um nmos held the pin. A delay of 7.5 to 9 ns at slow (a 12 to 15 um rhigh into a 150 fF
cap_cmim from en, reset by en) armed a flip-flop that was clocked from the output stage's gate and
turned the header on while that gate was high. While held, the gate was biased near half the supply
instead of from the held pin. These runs drove the buffer alone, with the tap waveforms recorded
from the disabled bench at the slow corner, in a scratch deck that is not kept. They were made at
the slow corner only.

.. list-table:: Release gate, slow corner (buffer alone with recorded taps, schematic)
   :header-rows: 1

   * - Variant
     - First edge after en
     - Width error
     - Lowest peak
     - Highest valley
   * - gate held at the level of a one-eighth replica of the output stage, which also clocked the
       flip-flop
     - 12.4 ns
     - 8.6%
     - 89.4%
     - 0%
   * - gate held from a switched rhigh divider, the flip-flop clocked from a small inverter on the
       gate
     - 8.5 ns
     - 6.5%
     - 90.0%
     - 2.0%
   * - as above with the divider 15% higher in its top resistor
     - never released
     -
     -
     -
   * - as above with long rppd dividers, in two runs
     - 8.3 and 10.1 ns
     - 21.9 and 28.6%
     - 64.7 and 58.9%
     - 6.3 and 9.6%
   * - a 24 um hold nmos in place of the header
     - 10.1 ns
     - 11.8%
     - 94.1%
     - 24.6%

The best variant came within 0.5% of every enable row at slow, but it was fragile, and the header
cost swing. Three causes were found. The held gate's bias must match the level that the pin loop
settles to within about 20 mV at slow, or the first peaks fall short and recover with that loop's
5 to 10 ns time constant, and half the supply only matches after the restarted chain has settled
for about 8 ns. A transmission gate at mid-rail barely conducts at ss, -20 C and 1.08 V, so it
rectified the gate's swing and moved its level by up to 0.1 V, and short rhigh resistors with the
full swing across them were nonlinear as well. Last, the header's driver needs about 100 ps from
the clock edge at slow against a 115 ps half period, so a release one cycle later could clip the
first pulse. With the header held on, the buffer reached only 86 to 94% at slow and -20 C (buf
bench), against 99.8% without it, and the hold nmos cost 83.5% there. The same gating behind static
gates, which need no header, raised the offset to 4.2 to 5.9 mV (doc/notes/buffer-current-drive.rst).
