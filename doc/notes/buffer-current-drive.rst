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
