ringclock: four-phase rotary traveling-wave clock source
========================================================

ringclock gives four clock phases at 0, 90, 180 and 270 degrees for the clock-and-data-recovery
receiver of an optical-link chip. It is built on IHP SG13G2 with sg13_lv MOS at 1.2 V. A static pin
selects a high range near 4.5 GHz or a low range near 3.1 GHz.

A differential Mobius line of eight lumped sections carries one wave round the ring in half a
period, so each section carries 22.5 degrees. Every section has a cross-coupled inverter pair whose
gates sense the section upstream of the node that its drains drive (the offset-CCIP technique,
applied in every section), so the clockwise wave grows fastest and sets the direction at start-up.
The counter-clockwise wave has gain too. A counter-clockwise wave that a disturbance has brought to
full swing runs on, at a lower frequency and with the phases reversed, until en is cycled. Each
section also carries a pair of cap_cmim capacitors behind an nmos switch for the range, and a damper
that takes the energy out of the ring's in-phase modes. A mirror sets every stage's current from the
reference current iref. Two tap buffers turn the line at sections 0 and 4 into CMOS clocks. The gain
stages, range cells, dampers and bias form the drawn core; the line is an RLGC model with a Q of 8
at 4.5 GHz, and the tap buffers are schematics.

.. code-block:: text

         line (model): a0..a7, b0..b7, a7 -> b0 and b7 -> a0 cross over
   node:   a0/b0       a1/b1       a2/b2   ...   a7/b7
             |           |           |             |
           [gm0] <---- [gm1] <---- [gm2]   ...   [gm7]    gm k drives node k, senses node k-1
           [rng0]      [rng1]      [rng2]  ...   [rng7]   range capacitors, switched by low
           [damp0]     [damp1]     [damp2] ...   [damp7]  in-phase damper
           bias: iref -> tail and pair gate bias, working level vcm; en -> enable drivers
   buf0: a0, b0 -> ck0, ck180             buf4: a4, b4 -> ck90, ck270      (50 fF on each output)

Every figure in this manual names the run that made it and its view: extracted (the drawn core's
extraction with the line model and the schematic tap buffers), schematic, or model. "The CI run"
is ``signoff run signoff/ringclock.toml`` in the clean-clone CI run of this design, at the typical
(tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives)
corners, with 8 fixed-seed mismatch samples at typical where a row asks for them.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - en
     - input
     - 1 runs the ring; 0 stops it and switches the tap buffers off. When en falls while the ring
       runs, the outputs toggle briefly, then rise together part-way toward vdd and can cross vdd/2,
       and only then settle low
   * - low
     - input
     - range select: 0 high range, 1 low range; may change while the ring runs
   * - iref
     - input
     - reference current into the bias, 100 uA nominal, sunk to vss; it flows whether en is high or low
   * - ck0, ck90, ck180, ck270
     - output
     - clockwise phases at CMOS levels, each rated for 50 fF

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typical
     - Max
     - Unit
   * - Supply vdd - vss
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Reference current iref
     - 90
     - 100
     - 110
     - uA
   * - Load on each output
     -
     - 50
     - 50
     - fF
   * - en and low edges (benches: 50 ps through 50 ohm)
     -
     - 0.05
     - 2
     - ns

The supply current and swing rows hold at both ends of the iref range: with iref 10% high the IP
draws 19.34 mA at typical in the high range, and with it 10% low the low range swings 830 mV pp at
slow (iref_high and iref_low benches, extracted, the CI run). A 2 ns en edge still starts the low
range within 6.5 ns at slow (run at review, schematic).

Enable, disable and power-up
----------------------------

The reference diode stays biased while en is low, so the stages reach 95% of their current 0.30 ns
after en rises at slow (bias bench, schematic, the CI run). The line then grows from noise to 90% of
its final amplitude within 2.36 ns in the high range and 6.78 ns in the low range at slow
(start_high and start_low rows, extracted, the CI run).

Devices are silent in an ngspice transient, so every start-up, re-enable, en edge and power-up
figure in this manual comes from benches that inject a gaussian current on each of the 16 line nodes
in place of the gain stages' noise (bench/line_noise.inc). It takes a new value every 5 ps with a
standard deviation of 5.3 uA, the noise bench's figure at typical for that step. A transient without
that source starts from the kick of the en edge or the supply ramp alone, which is far smaller, and
the ring then starts later than these figures say.

Clean output pulses take longer, because each tap buffer restarts from 0 V when it is enabled, and
all four outputs rise together at first. Every output is judged cycle by cycle over the middle half
of each high and low: from the last output's first rising edge to its 20th pulse, the lowest high is
78.4% of vdd at slow, the highest low is 49.2% at slow, and a high or low time differs from half a
period by up to 8.3 periods at slow (disabled bench, extracted, the CI run; rows enable_pulses,
enable_peaks and enable_valleys, open). A receiver should ignore its clock for 20 ns after en rises.
A release of each output at its own low phase in phase order, with a ready pin, is not built yet.

While en is low the tap buffers are switched off at their supply and each output is held at 0 V by
its own nmos. Before the first enable the outputs stay below 0.04% of vdd and the IP draws 0.40 mA
at typical (disabled bench, extracted, the CI run). When en falls while the ring runs, the outputs
are not held low at once. They toggle briefly, then rise together part-way toward vdd, where they
can cross vdd/2 as runt pulses, and only then settle low. A receiver should therefore ignore its
clock after en falls as well as after it rises. A re-enable 5 ns after a disable restarts the line
in 2.6 ns (high range) and 7.2 ns (low range) at slow (reenable benches, extracted, the CI run).

With en tied high and the supply ramped from 0 V to 1.08 V in 5 ns, the outputs are valid 17.5 ns
(high range) and 16.7 ns (low range) after the supply reaches 1.08 V at slow (powerup benches,
extracted, the CI run), provided iref is present when the supply settles. Valid means that from then
on every cycle of every output reaches 90% of vdd high and 10% low, each high and low time lies
within 10% of a period of half a period, and the phases come in order. A supply step much faster
than the ramp starts the low range at slow later. With a 0.1 ns step the line reaches 90% of its
final amplitude 20.4 ns after the supply, past 20 ns, and the outputs are valid after 19.8 ns
(powerup_low deck with only the ramp changed, slow, extracted, one run outside CI). After such a
step the line's common mode rises to about 0.52 V and takes about 10 ns to fall back to its level at
rest, and the ring grows slowly until it has. Where the supply can rise faster than 5 ns, hold en
low until the supply has settled. If iref itself starts with the supply, the tail-gate line takes
about 39 ns to settle (schematic, doc/notes/power-up-bias.rst), so hold en low until iref has
settled, or supply iref first.

The range pin may change while the ring runs. Over the eight periods that start 2 ns after low
changes, the frequency is already in the new range's window, rotation stays clockwise, the phases
come in order in every cycle, and the phase error stays within its row (range_down and range_up
benches, extracted, the CI run). Over the three corners those periods run at 2.96 to 3.27 GHz after
a change to the low range and at 4.35 to 4.62 GHz after a change to the high range, and the phase
error over them is at most 1.69 degrees after a change to the low range and 3.94 degrees after a
change to the high range, both at slow.

Electrical characteristics
--------------------------

.. list-table:: Main figures, worst over the corners or samples that each row names (the CI run)
   :header-rows: 1

   * - Characteristic
     - Limit
     - High range
     - Low range
     - Where
     - View
   * - Frequency
     - 4.0 to 5.2 / 2.6 to 3.6 GHz
     - 4.36 to 4.66 GHz (typical 4.50)
     - 2.99 to 3.27 GHz (typical 3.12)
     - three corners
     - extracted
   * - Rotation
     - clockwise in every run
     - clockwise
     - clockwise
     - three corners, 8 mismatch samples
     - extracted
   * - Adjacent-tap phase error
     - at most 8 deg
     - 0.42 deg
     - 0.28 deg
     - three corners
     - extracted
   * - Adjacent-tap phase error over the mismatch run
     - at most 8 deg
     - 8.20 deg, missed (3 of 100 samples above 8)
     - 8.06 deg, missed (1 of 100)
     - 100 samples, typical, ``make mismatch`` outside CI
     - schematic
   * - Adjacent-tap phase error, CI's mismatch samples
     - at most 8 deg
     - 3.98 deg
     - 3.94 deg
     - 8 samples, typical
     - extracted
   * - Start-up to 90% of final amplitude
     - at most 20 ns
     - 2.36 ns
     - 6.78 ns
     - slow
     - extracted
   * - Differential tap swing
     - at least 600 mV pp
     - 1582 mV
     - 894 mV
     - slow
     - extracted
   * - Supply current, buffers included
     - at most 20 mA
     - 18.54 mA
     - 17.87 mA
     - typical
     - extracted
   * - Output swing, lowest high less highest low of every cycle
     - at least 90% of vdd
     - 85.4% at slow, missed (94.2% at typical)
     - 95.5% at slow (97.7% at typical)
     - three corners
     - extracted
   * - Phase noise at 1 MHz (Leeson estimate)
     - at most -100 dBc/Hz (stretch)
     - -110.5 dBc/Hz (typical -111.3)
     -
     - three corners
     - schematic stage, estimate
   * - Model frequency against the extracted ring
     - at most 3%
     - 1.18 to 2.07%
     - 0.35 to 0.83%
     - three corners
     - model against extracted

The mismatch run of 100 samples at typical (schematic, ``make mismatch``, doc/runs/mismatch.md) gives
every sample clockwise in both ranges, and a worst phase error of 8.20 degrees (high range) and 8.06
degrees (low range) with a standard deviation of 1.77 and 1.66 degrees: three samples of the high range
and one of the low range exceed 8 degrees. About 2.9 degrees of every sample comes from the schematic's
unbalanced line trim (below); without mismatch the schematic gives 2.89 and 2.94 degrees against 0.42
and 0.28 degrees on the extracted core. The run was not repeated on the extracted core (about 8
CPU-hours).

Every row of the sign-off, with its minimum, typical and maximum, follows. The rows whose limit is
missed stand in the open list (below).

.. include:: datasheet_tables.rst

Phase noise
-----------

ngspice has no periodic noise analysis, and its devices are silent in a transient. The phase noise
figure is therefore a Leeson estimate: the noise of one gain stage from .noise at its operating
point, loaded by the line's equivalent resistance, with the line's Q of 8 and the swing of the
bench's own run at that corner (noise bench, schematic stage). It is printed beside the swing it
used, and it is an estimate, not a measurement of the ring.

Behavioural model
-----------------

model/ringclock.sv is a real-number SystemVerilog model of the whole clock source with the pins of
the top cell: vdd, vss and iref are real inputs (volts and amperes), en and low are logic, and the
four outputs are logic. From its parameters it computes, for each range, the frequency, the
start-up time and the swing, and it drives the four phases in the clockwise order.

.. list-table:: Model parameters, each named after the bench figure that sets it
   :header-rows: 1

   * - Parameters
     - Bench (bench/model/), view
     - Meaning
   * - line_r, line_l, line_c, line_g (each range)
     - line.sp, line model
     - series resistance and inductance of one conductor section, mean shunt capacitance of a node,
       shunt conductance of a node in the differential mode
   * - core_g_cw, core_c_cw, core_g_ccw, core_c_ccw (each range), core_frequency
     - core.sp, extracted core
     - mean admittance of the 16 line nodes to a clockwise and to a counter-clockwise wave, at
       4.6 GHz (high range) and 3.1 GHz (low range)
   * - core_current (each range)
     - core.sp, extracted core
     - supply current of the core at its operating point
   * - buf_g_in, buf_c_in (each range)
     - buf.sp, schematic buffer
     - input admittance of a tap buffer at the line's working level
   * - enable (each range)
     - enable.sp, extracted core with the line
     - en to 95% of the core's settled current
   * - supply_v, temperature_c, iref_bench_ua
     - the corner, the benches' reference
     - conditions of the parameter set

The model follows the ring's own equations. The stage's transconductance is the part of the core
admittance that changes sign with the direction of the wave, ``gm = (y_cw - y_ccw)/(-2j sin 22.5)``,
and the rest of the core is passive. A clockwise wave sees the passive node admittance plus
``-k gm exp(j 22.5)``, where k is the gain compression. The lumped line gives
``z y = -4 sin^2(11.25)`` with ``z = r + j w l``; its real and imaginary parts fix k and the
frequency. The small-signal growth rate is the stage's excess conductance over the node's loss,
divided by twice the node capacitance, and the start-up time is the enable time plus the growth
from the thermal floor sqrt(kT/C) to 90% of the swing. The swing takes each node's inverter as
pushing and pulling half-sine pulses, whose fundamental is pi times their mean current. The stage
current follows iref, and its transconductance the square root of that. The outputs stay low while
en is low, while vdd - vss is below 90% of the corner's supply, or when the stage cannot overcome the
loss (iref at 0).

One command bench, ``model`` in signoff/ringclock.toml (scripts/model_bench.py), runs the block
benches at a corner, writes the parameter set (ringclock_params.svh in its run folder), runs the
model's self-checking testbench (model/ringclock_tb.sv) in Icarus, and runs two 9 ns transients of
the extracted ring, each launched by a clockwise current pulse. To use the model at a corner::

   signoff sim signoff/ringclock.toml model --corner tt --samples 0
   iverilog -g2012 -I build/signoff/ringclock.sim.model/spec/model/tt -o ringclock.vvp \
       model/ringclock.sv your_testbench.sv

and instantiate it as ``ringclock #(`RINGCLOCK_PARAMETERS) dut (...)`` after
`` `include "ringclock_params.svh"``. The testbench checks both ranges, the phase order after
enable, each range's frequency window, the start-up row, outputs low while en is low and after a
supply loss, no oscillation without iref, a range change while running, and that no output is ever
unknown from time zero (the reset test).

.. list-table:: Model against the extracted ring (model bench, the CI run)
   :header-rows: 1

   * - Corner
     - Ring, high
     - Model, high
     - Error
     - Ring, low
     - Model, low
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

Limits of the estimates
-----------------------

The model's frequency comes from small-signal admittances at the core's operating point. In the
ring the swing raises the line's mean level and lowers the stage's average capacitance, so the
model runs 1.2 to 2.1% slow in the high range, against 0.4 to 0.8% in the low range
(doc/notes/model-accuracy.rst). Its start-up time and swing are estimates: the swing takes
class-B pulses and reads 3 to 29% above the ring's, and the growth from the thermal floor ignores
the bench's injected noise. Only the frequency is compared with the transistors, in the model
bench's own transients.

The phase noise is a Leeson estimate (above). The direction sweep over noise seeds ran on an
earlier schematic core (doc/runs/direction_sweep_*.md).

The 100-sample mismatch record runs on the schematic core, which carries no wire loads since the core
was drawn. The line model's trim at a7 and b7 for the drawn crossover returns is then unbalanced and
adds about 2.9 degrees to every sample's phase error, so that record overstates the phase error of
the drawn ring. The extracted ring's own mismatch rows use 8 samples.

Supply current is a row at the typical corner only. At the crossing of fast devices, 1.32 V and
85 C with wcs passives the IP draws up to 21.7 mA (osc_high, extracted core, doc/runs/crossings.md,
made before the tap buffer's output stage moved to 0.13 um, which adds about 0.04 mA a buffer).

Open items
----------

The rows still missed stand in signoff/pending with their best figures and attempts. Two of them
are binding rows of the specification: the main-function row clock_high at every corner, and the
adjacent-tap phase over the mismatch run, which the specification judges on the schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Best figure
     - Where, view
   * - clock_high: outputs' lowest high less highest low of every cycle, high range
     - at least 90% of vdd
     - 85.4% at slow (94.2% at typical, 94.9% at fast)
     - osc_high, extracted, the CI run
   * - Adjacent-tap phase over the mismatch run
     - at most 8 deg
     - 8.20 deg high range (3 of 100 samples above 8), 8.06 deg low range (1 of 100)
     - 100 samples at typical, schematic, ``make mismatch`` outside CI (doc/runs/mismatch.md)
   * - enable_pulses: high or low time error of the first 20 pulses after en
     - at most 10% of a period
     - 829.9% at slow (422.7% at typical, 235% at fast)
     - disabled bench, extracted, the CI run
   * - enable_peaks: lowest high of the first 20 pulses after en
     - at least 90% of vdd
     - 78.4% at slow (95.5% at typical, 96.7% at fast)
     - disabled bench, extracted, the CI run
   * - enable_valleys: highest low of the first 20 pulses after en
     - at most 10% of vdd
     - 49.2% at slow (41.8% at typical, 41.2% at fast)
     - disabled bench, extracted, the CI run
   * - buf_swing: tap buffer swing with a 0.6 V pp input
     - at least 90% of vdd
     - 89.9% at typical and 51.7% at slow at 4.6 GHz (met at 3.1 GHz)
     - buf bench, schematic, the CI run
   * - buf_swing_slow: the same at slow, -20 C and 85 C
     - at least 90% of vdd
     - 51.7% at -20 C and 46.4% at 85 C at 4.6 GHz, 89.6% at 85 C at 3.1 GHz
     - buf bench, schematic, the CI run
   * - buf_swing_fast_low: the same at ff, 85 C, 1.08 V
     - at least 90% of vdd
     - 83.4% at 4.6 GHz (95.9% at 3.1 GHz)
     - buf bench, schematic, the CI run
   * - stage_gdiff_slow: negative conductance of a stage, budget bar
     - at least 7 mS
     - 5.80 mS
     - gm bench at slow, schematic
   * - range_off_load: range cell load with the switch off, budget bar
     - at most 130 fF
     - 184.7 fF at slow
     - range bench, extracted cell

The stretch rows on the phase error over mismatch (3 degrees) are missed at 3.98 and 3.94 degrees,
and the tap buffer misses its swing at ss with bcs passives (84.3% at -20 C, 67.4% at 85 C,
doc/runs/crossings.md). stage_gdiff_slow and range_off_load carry three recorded attempts each
(doc/notes/stage-gain-slow.rst, doc/notes/range-off-load-drawn.rst); the start-up and frequency rows
that they budget for are met.

Layout
------

The core is drawn by script (layout/ringclock_core.py) from the kit's device cells: eight identical
70 um slices of gain stage, range cell and damper in one row, the bias at the left end, and two
TopMetal2 returns that feed stage 0 from slice 7. It measures 717 um by 115 um, passes DRC and LVS,
and is extracted with capacitance (signoff/ringclock_core.toml, the CI run).

.. image:: img/ringclock_core.png

Plots
-----

The plots are made by ``make datasheet`` (scripts/datasheet_plots.py and
scripts/datasheet_tables.py) from the typical osc_high and osc_low decks on the extracted core, the
values of the CI run, and the mismatch record.

.. image:: img/startup_outputs.png

.. image:: img/line_waveform.png

.. image:: img/freq_corners.png

.. image:: img/mismatch_histogram.png
