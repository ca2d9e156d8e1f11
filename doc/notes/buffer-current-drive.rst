Tap buffer current, slow-corner drive and offset
================================================

The buffer draws 2.66 mA at typical, 1.51 mA at the slow corner and 3.95 mA at fast, and reaches
101.5% of vdd at typical, 87.5% at slow and 69.0% at ss, 85 C and 1.08 V, all with the bench's
0.6 V pp input (buf bench, schematic). Its input offset is 3.09 mV sigma over 20 samples (buf_offset
bench, typical). The stage currents follow the one rhigh that sets pbias, so typical carries about
1.75 times the slow current. The stages are bandwidth-limited at 4.6 GHz, and the second stage has a
gain near one at typical (0.64 V pp in, 0.61 V pp out) and below one at ss and 85 C.

The following were tried in a scratch copy of the cell and did not land:

.. list-table::
   :header-rows: 1

   * - Change
     - Typical current
     - Slow, -20 C / 85 C
     - Offset sigma
   * - pbias mirrored from iref, stages 2 to 4 at 0.13 um, pmos header, output gate biased from vdd/2
     - 2.26 to 2.35 mA
     - 95 to 101% / 90 to 93%
     - 4.7 to 5.0 mV
   * - as above with every stage at 0.2 um
     - 2.11 to 2.35 mA
     - 77 to 82% / 55 to 58%
     - 4.7 mV, and 3.50 mV with the output stage self-biased from the pin
   * - the present sizes with the mirrored bias and the header, output stage self-biased from the pin
     - not run
     - not run
     - 2.88 to 3.29 mV
   * - the present cell with the output stage at 0.13 um (12 and 24 um)
     - 2.68 mA
     - 94.1% / 81.1%
     - not run
   * - as above with the third stage also at 0.13 um
     - 2.78 mA
     - 95.4% / 90.0%
     - 3.97 mV
   * - as above with the second stage also at 0.13 um
     - 2.86 mA
     - 104% / 101%
     - 5.06 mV

The first three rows held en high from the operating point. The last three keep the present cell
and change only device lengths and the output stage's widths. The offsets come from 20 samples, so
each carries about 16% of sampling spread.

Swing at slow and 85 C wants 0.13 um devices in the later stages, while the offset wants 0.2 um
devices and an output stage biased from its own output. A current bias cuts the typical current
only where the mirror sets it, and in the second and third stages 35 to 45% of the typical current
is class-AB current that grows with the signal. No sizing met 90% at both slow temperatures
together with 3.5 mV, let alone with 2.2 mA, and the cell is unchanged.

Output stage at 0.13 um
-----------------------

The output stage is now 0.13 um long, with a 12 um nmos, a 24 um pmos and a 17 um coupling
capacitor (about 430 fF). It is still biased from its own pin, so its trip-point mismatch shows as a
duty-cycle change that the pin loop removes, and the offset rose only from 3.10 to 3.32 mV sigma.
The stages before it keep 0.2 um. The current is nearly unchanged (2.67 against 2.63 mA at
typical), and the swing at ff, 85 C and 1.08 V now meets its row. The swing at ss, 85 C and 1.08 V is still short of 90%.

.. list-table:: Tap buffer with the 0.13 um output stage (buf and buf_offset benches, schematic)
   :header-rows: 1

   * - Corner
     - Output swing
     - Supply current
   * - Typical
     - 102.9%
     - 2.67 mA
   * - Slow, -20 C
     - 99.8%
     - 1.58 mA
   * - Slow, 85 C
     - 82.9%
     - 1.70 mA
   * - Fast
     - 100.7%
     - 3.96 mA
   * - Fast, 1.08 V
     - 99.1%
     - 2.80 mA
   * - Offset sigma, 20 samples, typical
     - 3.32 mV
     -

The buffer bench was also run once at each crossing with this output stage (signoff sim, schematic,
outside make crossings, whose record predates it): 99.8% at ss, -20 C, 1.08 V; 99.1% at ff, 85 C,
1.08 V; 82.9% at ss, 85 C, 1.08 V; 84.3% at ss, -20 C, 1.08 V with bcs passives (67.4% there at
85 C); and 101.1% at ff, 1.32 V, 85 C with wcs passives. In the whole ring at ss, 85 C, 1.08 V the
high range's outputs now reach 102.0% of vdd with a phase error of 0.38 degrees (osc_high, extracted
core), where the previous output stage gave 85.1%.

These further changes were measured for the swing at ss, 85 C and 1.08 V and did not land. Each
row names what it cost.

.. list-table:: Further attempts on the slow, hot swing (buf and buf_offset benches, schematic)
   :header-rows: 1

   * - Change
     - Slow, -20 C / 85 C
     - Typical current
     - Offset sigma
   * - the previous cell with its bias current raised by about 30% and 65% (rhigh of 3.5 and 2.7 um)
     - 92.6% / 69.5% and 91.2% / 68.5%
     - 2.83 and 3.03 mA
     - not run
   * - the previous output stage with split gates, its pmos mirrored from pbias
     - 86.7% / 70.5%
     - 2.77 mA
     - not run
   * - the landed output stage with a 20 um coupling capacitor and a 24 um / 8 um third stage
     - 99.6% / 86.0%
     - 2.88 mA
     - 3.25 mV
   * - static gates after a self-biased stage (a nand that takes the release and an inverter into
       the pin), in five variants with two or three split-gate stages ahead
     - 107 to 110% / 103 to 107%
     - 2.66 to 3.52 mA
     - 4.2 to 5.9 mV in the four variants run

The bias current does not set the swing at 85 C, because the self-biased output stage carries its
own class-A current, about 0.19 mA at ss and 85 C, and rests near both thresholds there. Static gates
after the ac-coupled chain swing rail to rail, but every full stage at 4.6 GHz delays by 30 to 40 ps,
and the kit's 2 nm length mismatch then adds 0.3 to 0.5 ps of skew a stage. With a static nand and
inverter the offset from those two devices alone was 4.65 mV sigma, with the transistor mismatch of
the other stages switched off. Feeding the pin back to the self-biased stage ahead of them made the
loop relax at about 0.7 GHz instead of following the input. The larger third stage came closest at
85 C but still missed, and it would add 0.5 mA to idd_high at typical, so it was not kept.
