Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan,
and a second set of cases was worked from the plan later. Each finding below has its failing case,
its severity, what was done and the test or run that covers it. Figures are schematic unless said
otherwise, and name the run that made them: "signoff run" is ``signoff run signoff/ringclock.toml``
on this design, "sweep" is ``make sweep`` (recorded in ``doc/runs``).

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - O1
     - A single offset section is a rank-one term: one standing-wave mix of the two directions sees
       no offset and grows as fast as a ring without one, so noise picks the direction.
     - blocks the rotation rows
     - Offset in every section: stage k senses node k-1 and drives node k, stage 0 senses b7 and a7
       through the crossover.
     - rows cw_high, cw_low and their mismatch rows; sweep over 16 seeds at three corners, all 96 runs
       clockwise and all 96 runs of the reversed copy counter-clockwise; fault sense_downstream, made
       in the core's schematic and its layout script alike
   * - O2
     - With the same R/L and G/C everywhere, every Mobius mode grows at the same rate, so a seed can
       settle on the third harmonic.
     - blocks freq_high in some seeds
     - Same fix as O1: the upstream sense gives mode n the gain cos(n x 22.5 degrees).
     - rows freq_high and freq_low; the sweep checks every run's window
   * - O3
     - A 5 fF single-ended buffer input gives about 8.4 degrees at 3 sigma in the low range.
     - blocks phase_low_mismatch
     - One buffer per tap pair, 33 fF a conductor at typical (buf bench), with the line's capacitance
       reduced by 30 fF at the taps. The offset is 3.1 mV sigma and the phase error over mismatch 3.97
       and 4.02 degrees at most on the extracted core (signoff run, 8 samples).
     - rows phase_high_mismatch and phase_low_mismatch (8 samples); buf_offset_sigma (20 samples);
       the 100-sample run (doc/runs/mismatch.md, schematic, typical): worst 8.20 and 8.06 degrees,
       sigma 1.77 and 1.66, a miss in three and one samples, of which about 2.9 degrees is the line's
       a7 and b7 trim, which the schematic core does not balance (listed in signoff/pending)
   * - O4
     - With tails switched off, nbias charges from 0 V on 100 uA at enable: 4.5 to 45 ns.
     - blocks the start rows
     - The reference diodes stay on and en drives switches. See C2 for the gate charge that remained.
     - row bias_enable; rows start_high and start_low
   * - O5
     - 7 mS of gain and 150 fF of stage capacitance do not go together; the line capacitance would
       turn negative.
     - margin
     - L_d set from the measured core. The stage adds 168 fF a conductor (gm bench, typical), and with
       L_d = 560 pH the line keeps 60 fF a conductor, 30 fF at the taps.
     - gm bench (cstage_high_ff); row freq_high at typical
   * - L1
     - As O1, from the rank-one argument: all eight mismatch samples come out clockwise in 0.4% of
       seeds.
     - blocks the rotation rows
     - As O1.
     - as O1
   * - L2
     - At ss, 1.08 V, -20 C a tail under a dc-coupled pair needs about 1.25 V, and the low range does
       not start.
     - blocks the slow rows in the low range
     - The nmos gates are ac-coupled, so no gate-source voltage stands in the stack. A tail was put back
       (see D1) with its pair's gates biased 250 mV above a pair device, so the stack is the pmos
       switch, the pmos, the pair and the tail.
     - rows stage_headroom and stage_current_slow; start_low and swing_low at slow
   * - L3
     - As O4, for eight tail gates of about 1.2 pF on 100 uA.
     - blocks the start rows
     - As O4, and the tail gates never switch (D1).
     - as O4
   * - L4
     - As O3, at the slow corner.
     - blocks the phase mismatch rows
     - As O3, input offset sigma at most 3.5 mV.
     - as O3
   * - L5
     - At fast in the high range the off switch's plates, held at vdd, swing to about 1.72 V.
     - margin (reliability)
     - Plates near vdd/2 when off, pulled to vss when on. The one pair above 1.32 V is a gate oxide:
       in the on state the switch gate sits at the 1.32 V supply while the plates swing about 10 mV
       below vss, 1.3295 V at fast (range bench). The kit's thin-oxide devices are rated for VGS up
       to 1.65 V (SG13G2 Process Specification, Rev. 1.2, sections 2.1 and 2.2), so the row is split
       into the voltages the line drives across plates and switch channel, held to 1.32 V, and the
       gate-oxide voltages, held to the rating.
     - rows range_channel_voltage and range_gate_voltage
   * - B1
     - The phase budget added corner and mismatch terms that never meet in one row.
     - blocks phase_low_mismatch
     - Corner rows and mismatch rows budgeted apart, random terms in quadrature.
     - as O3
   * - B2
     - Bias settling of 8 ns, and growth budgeted only at typical.
     - blocks the start rows
     - As O4, with a slow-corner bar of 7 mS differential negative conductance a stage. The bar is
       missed at 5.80 mS at slow (gm bench, schematic stage). Three attempts are recorded in
       doc/notes/stage-gain-slow.rst. The best reaches 7.20 mS only with 78 fF more a node and little
       margin left on freq_high, powerup_low and idd_iref_high, and was not made to the cell.
       start_low at slow is 6.8 ns (extracted).
     - row stage_gdiff_slow (open, three attempts recorded); start rows at slow
   * - B3
     - The gain stage loads about 330 fF, not 150 fF.
     - margin
     - As O5.
     - as O5
   * - B4
     - The low-range parallel resistance is 389 ohm at typical and 350 ohm at slow, so the slow swing
       margin is 30%.
     - margin
     - 1.5 mA a stage, held by the tail, with a slow-corner bar of 1.2 mA.
     - rows stage_current_slow and swing_low
   * - B5
     - The longest run and a CI run take longer than planned.
     - margin
     - Full transients of 30 ns only; the CI wall time is recorded in the README.
     - CI run timed on a clean clone

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The in-phase pattern that alternates in sign from section to section (about 23 GHz) gets the
       full gain of every pair and is hardly loaded by the range capacitors, so in the low range it
       can outgrow the clockwise wave. The case held: the first-cut ring settled in that mode in the
       low range (doc/notes/inphase-mode-low-range.rst).
     - blocks every row in the low range
     - A damper in every section (ringclock_damp), and range-cell plate pull-downs of about 30 ohm
       that damp the same modes through the range capacitors in the low range. Every in-phase pattern
       that the stages feed now decays, at -23.5 to -27.5/ns in the high range and -36.5 to -38.8/ns
       in the low range over the three corners, while the clockwise wave grows at 5.2 to 6.1 and 0.6
       to 1.5/ns (modes benches as rebuilt for R4, extracted core). With the damper resistor planted a hundred
       times too long, the high range's in-phase modes grow at +3.0 to +4.7/ns (modes benches by
       signoff sim in a patched copy, with the second buffer cut). That fault, damper_kilohm, was
       retired when the core was drawn: a 320 um resistor does not fit the damper cell, and a slip
       made in the schematic alone now fails LVS instead of moving a figure.
     - rows inphase_high, inphase_low, inphase_decay_high and inphase_decay_low
   * - C2
     - At enable the line falls from vdd and 16 gate couplings pull the nmos gates down, and only the
       100 uA reference recharges them: about 21 ns. The case held: the first-cut ring started 15 ns
       after enable at typical (doc/notes/start-up-gate-dip.rst).
     - blocks the start rows
     - Fixed at the cause rather than by a larger reference: the line is clamped at its working level
       while disabled, so little gate charge moves at enable, and the reference stays at 100 uA.
     - row bias_enable; rows start_high and start_low at slow

Cases from the review of the design as built
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - After a disable the line drains only through the clamps into vcm, and enb lagged en_int by
       one inverter, so the pmos pair pushed the line up alone for one stage delay. A re-enable
       inside the slow drain could step the nmos gates as in C2.
     - margin
     - en_int now takes four inversions and enb three, so the pmos switches and the clamps move
       first on both edges (64 and 27 ps ahead at typical, 64 and 37 ps at slow, bias bench). The
       vcm replica was left as it is, because the re-enable case restarts well inside its row: 2.7 ns
       (high range) and 7.7 ns (low range) at slow, against 2.3 and 6.8 ns from a cold enable
       (reenable benches, schematic).
     - rows reenable_high and reenable_low (slow), enable_order_on and enable_order_off
   * - R2
     - The stage current rests on an absolute drop across a kit resistor, and idd was 19.14 mA at
       typical against 20, so an iref 7% high failed the row.
     - margin
     - The tails mirror the reference 20 times instead of 21.25 (1.5 mA a stage at typical) and the
       pmos mirror of the gate bias takes 50 uA instead of 100 uA. idd is now 18.52 mA (high range)
       and 17.96 mA (low range) at typical on the drawn core (osc benches, extracted, signoff run).
       The 18 mA plan is missed by 0.5 mA in the high range, because no buffer sizing that draws less held its
       swing at slow and its offset together (doc/notes/buffer-current-drive.rst). The replica servo
       for nbias was not built; the crossings with passives against transistors show the spread
       (doc/runs/crossings.md). With the reference 10% high the high range draws 19.33 mA at
       typical, and with it 10% low the low range swings 830 mV pp at slow (iref_high and iref_low
       benches, extracted core). On the extracted ring at the crossings the IP draws 14.6 mA with
       bcs passives at ss and 21.7 mA (high range) at ff, 1.32 V, 85 C with wcs passives, where no
       row of the specification judges supply current (crossings record).
     - rows idd_high, idd_low, idd_iref_high (typical) and swing_iref_low (slow); crossings record
   * - R3
     - The range bench saw the schematic, so its off-load row could not see the drawn switch.
     - margin, threatens model_high
     - The range cell is drawn and its bench runs on the extraction in its own configuration. The
       switch's stripes couple pa to pb by 24.8 fF, and the drawn cell loads each conductor with
       184.7 fF at slow against the 130 fF bar. Three attempts are recorded in
       doc/notes/range-off-load-drawn.rst. The best, a drawn copy whose pa and pb stripes are
       contacted at opposite ends, gives 134.8 fF at slow with a branch Q of about 20.5 once the
       stripe resistance that the extraction omits is added. No copy meets both rows, and the row
       stays open with its figure. The core_ac bench gives the per-node capacitance of the extracted core
       in both range states, 632 fF and 1342 fF a node at typical against 554 fF and 1301 fF on the
       schematic (doc/notes/core-line-load.rst).
     - rows range_off_load (open, three attempts recorded) and core_load_high; core_ac bench
   * - R4
     - The modes benches kicked inside the bias settling and read windows near the solver's
       resolution.
     - cosmetic
     - The modes benches start at the ring's operating point with en already high, so no bias is
       settling, and kick 1 ns into the run. A later kick is worse, because the solver's own seed
       grows with the clockwise wave from the start: kicked at 4 ns, the high range at slow read
       mostly that seed (kick_ratio 1.10). Each deck runs a second transient with the kicks doubled
       and prints kick_ratio, the ratio of window averages furthest from 2: 1.994 to 2.031 over both
       ranges and three corners. With the bias settled the in-phase modes decay at -23.5 to
       -27.5/ns (high range) and -36.5 to -38.8/ns (low range), so their windows are 0.15 ns long,
       and the clockwise wave grows at 5.2 to 6.1/ns and 0.6 to 1.5/ns (modes benches, extracted).
     - rows kick_linear_high, kick_linear_low and the four in-phase rows; cases modes_* in tests/cases
   * - R5
     - With en tied high the outputs were valid 29 ns after the supply reached 1.08 V at slow in
       the low range. The slow node was nbias (3.8 pF of gate couplings and reservoir behind about
       1.5 kohm), not the tail-gate line, while the reference current was present from the start of
       the ramp (doc/notes/power-up-bias.rst).
     - blocks the use with en tied high
     - nbias is driven with 300 uA into 0.83 kohm and its reservoir is gone: 10.5 ns (high range)
       and 16 ns (low range) at slow (powerup benches, schematic). When the reference itself starts
       with the supply, the tail-gate line needs 39 ns; the datasheet asks for the reference to be
       present when the supply settles, or for en to be held low until it has settled.
     - rows powerup_high and powerup_low (slow)
   * - R6
     - While en is low the tap buffers idled at their trip points: the outputs sat at 49% of vdd and
       the IP drew 4.60 mA at typical (2.30 mA at slow, 8.66 mA at fast). At enable the outputs gave
       a common pulse and notched pulses for about 1.9 ns (disabled bench, extracted core).
     - blocks a real use
     - Fixed in part. A 600 um pmos header, driven from an inverter of en, cuts the whole buffer,
       and a 1 um nmos holds each output low; the pmos gate resistors are cut to about 12 kohm so
       the gates settle within a few ns (doc/notes/buffer-enable.rst, which also records three
       earlier attempts). With en low the outputs sit at 0.03% of vdd or less and the IP draws
       0.397 mA at typical. With the 0.13 um output stage (R7) the first peaks reach 91.5% of vdd at
       slow, so enable_peaks is met. The first pulses still miss (900% width error at slow, 39.5%
       valley at typical) because the self-bias loops restart from 0 V. A release gate on the output
       stage came within 0.5% of every enable row at slow on the buffer alone, but it was fragile and
       its header cost 6 to 14% of swing at slow (doc/notes/buffer-enable.rst). The first output
       edges after enable are shown in doc/img/enable_edges.png.
     - rows disabled_output, disabled_current and enable_peaks; enable_pulses and enable_valleys
       (open)
   * - R7
     - The tap buffer's outputs reach 86.4% of vdd in the ring at ss, 85 C, 1.08 V in the high
       range, and the buffer bench gives 69.0% there with its 0.6 V pp input. On the drawn core the
       ring's outputs reach 85.1% there (osc_high, extracted, crossings record). With the gated buffer
       of R6 the bench gives 68.8% there and 92.8% at the slow corner itself (87.5% before), and
       89.4% at ff, 85 C, 1.08 V, where the old buffer passed (crossings record).
     - blocks clock_high at that crossing
     - Fixed in part. The output stage is 0.13 um long (12 and 24 um) behind a 430 fF coupling
       capacitor. The buffer bench gives 99.1% at ff, 85 C, 1.08 V, 99.8% at slow and 82.9% at ss,
       85 C, 1.08 V, with an offset of 3.32 mV sigma. The ring reaches 102.0% at ss, 85 C, 1.08 V in
       the high range (osc_high, extracted core). More bias current, split output gates, a larger
       third stage and static output gates were measured and not kept
       (doc/notes/buffer-current-drive.rst).
     - rows buf_swing_fast_low and buf_swing_slow (open); crossings record, with osc_high and
       osc_low on the extracted core at every crossing
   * - R8
     - The Leeson estimate takes a fixed swing at every corner.
     - cosmetic
     - The noise bench runs a copy of the stage on one section for 10 ns, sensing the section that
       it drives and loaded by the section's resistance times cos(22.5 degrees), and takes its
       peak-to-peak swing as the carrier, printed as swing_used_mvpp: 2342, 1948 and 2344 mV at
       typical, slow and fast, for -111.3, -110.7 and -110.5 dBc/Hz (schematic stage). The ring's
       taps carry a third harmonic, so their peak-to-peak swing is about 14% below their fundamental
       (2100, 1820 and 2290 mV pp, extracted, a Fourier readout outside CI). The copy's swing is 0.2
       to 0.95 dB above that fundamental.
     - noise bench; row phase_noise_high (stretch)
   * - X1
     - The drawn crossover returns a7 and b7 to stage 0 over 490 um of TopMetal2, which adds 55 fF
       to those two nodes. The reflection moved the taps: 2.94 degrees at typical (osc_high,
       extracted, Magic's netlist).
     - margin against the 3 degree stretch row
     - The line model's shunt capacitance is reduced by 57 fF at a7 and 54 fF at b7, as it is at
       the taps for the buffers: 0.09 degrees at typical (doc/notes/core-line-load.rst).
     - core_ac bench (excess at a7 and b7); rows phase_high and phase_low on the extracted core

Cases from the review after the drawn core and the model
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R9
     - The buffer benches read a window from 3 to 4.7 ns, while the chain's self-bias was still
       settling, so the maximum and minimum came from different cycles. Settled, the buffer at slow
       with its 0.6 V pp input swung from 0.148 to 0.929 V every cycle.
     - blocks buf_swing_slow
     - Fixed in the benches, open in the circuit. The buf and buf_offset windows start 10 ns after
       the input reaches its amplitude and the buf bench judges every cycle's levels with the output
       checker (R10). At 4.6 GHz the buffer gives 89.9% at tt, 51.7% at slow and 83.4% at ff, 85 C,
       1.08 V, and meets every corner at 3.1 GHz (buf, schematic). A rebuilt buffer with its bias
       mirrored from iref, a gated output stage and a held operating point reached 64.8% at slow and
       raised the offset to 6.55 mV; it is kept outside the design, with its notes, on the branch wip-clean-outputs (doc/notes/release-first-cut.rst).
     - rows buf_swing, buf_swing_slow and buf_swing_fast_low at 4.6 and 3.1 GHz (open), buf_offset_sigma
   * - R10
     - The output figures were peak-to-peak, so overshoot could hide highs and lows that never
       reached their levels, and the power-up and enable checks saw neither duty nor order.
     - margin
     - One checker (bench/levels.inc, bench/outputs.inc, bench/release.inc) judges every complete
       high and low of the four outputs over the middle half of its time, each time against half a
       period, and the phase order in every ck0 cycle; out_swing_pct is the lowest high less the
       highest low. Its first reading moved clock_high at slow from 109.4% to 85.4% and enable_peaks
       at slow from 91.5% to 78.4% (doc/notes/output-checker-first-reading.rst); both rows are open.
     - 66 measurement cases in tests/cases (overshoot, runt, late phase, swapped pair, in-phase
       outputs, duty, missing input); rows order_high, order_low and the clock and enable rows
   * - R11
     - The 100-sample mismatch record runs on a schematic that the drawn core no longer matches.
     - blocks the phase mismatch rows as far as the evidence goes
     - Open, with the folded core.
     - mismatch:schematic_100 (open)
   * - R12
     - Stage 0 senses a7 and b7 through two long returns whose inductance no view models.
     - margin
     - Open, with the folded core.
     -
   * - R13
     - The range-change rows read rotation and lags 10 to 14 ns after the edge.
     - cosmetic
     - The range benches read the lags, the phase error and the phase order over the same eight
       periods from 2 ns after the edge as the frequency, and run to 17.5 ns instead of 26 ns.
     - rows range_down_cw, range_down_phase, range_down_order and the range_up rows; case
       range_change_swapped_early
   * - R14
     - After enable all four outputs rise together and give runts and wide lows for up to 10 ns.
     - blocks a real use and a release
     - Open. A first cut of the phase-ordered release (three transistor-level latches an output, a
       counter of clean cycles, an en filter and a ready pin) met the low range at tt and fast on its
       block bench, but its latches took 115 ps from clock to gate at tt against a 109 ps half period
       in the high range, and its 4.6 GHz counter missed edges. It is kept outside the design with
       the rebuilt buffer of R9 (doc/notes/release-first-cut.rst).
     - rows enable_pulses, enable_peaks and enable_valleys (open); ringclock_release (pending)
   * - R15
     - The documents said only the clockwise wave gains and en low holds the outputs low, omitted
       the injected start-up noise and the supply ramp, and called no open row binding.
     - misleads a user
     - Narrowed in README, datasheet and about texts.
     -

Cases from the review of the planned changes
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - The kit's standard-cell latches are too slow for a release at 4.6 GHz.
     - blocks the enable rows
     - Confirmed on transistor-level latches too: in this kit an inverter of 1 and 2 um at a fanout
       of four takes 75 to 80 ps at tt and 89 to 124 ps at slow (release block bench, schematic).
       The release must be clocked from an earlier stage of the chain, or its last latch and the
       gate's driver made faster with lighter clock loads. Open.
     - ringclock_release (pending)
   * - P2
     - A count of cycles does not wait for the chain, which restarts from 0 V.
     - blocks enable_pulses at slow
     - Open. The rebuilt buffer held its nodes within 31 mV of their running levels while disabled,
       but the steps of its cut rails at run still kicked the coupled gates, and its third stage
       needed about 3 ns to recover (buf_hold, schematic).
     - ringclock_release (pending)
   * - P3
     - A switching gate after the chain costs offset and current.
     - margin on the phase mismatch rows and idd_iref_high
     - Open. The gate as a series pmos in the output stage adds no switching stage, but its weaker
       pull-up cost 3 to 4% of the high level in the ring at tt, and its driver needs 150 to 220 ps
       from a 10 fF input. The offset row's 20-sample sigma moves with the draw: 3.29 mV in the CI
       run, 4.23 mV for the same cell on a bench that draws other values (doc/notes/clock-high-slow.rst).
     - buf_offset_sigma, idd_iref_high
   * - P4
     - The core's rails drop 150 to 210 mV at the far slices in silicon.
     - blocks real use
     - Open, with the folded core.
     -
   * - P5
     - A disable that acts at once truncates two pulses and drops ready with them.
     - real use
     - Open, with the release. The measurement for an ordered stop (ready first, last pulses,
       stop order, outputs held while ready is high) is in bench/release.inc with its cases.
     - cases disable_* in tests/cases

Departures from the plan
------------------------

D1, gain stage. The plan had an nmos source switch in each nmos source and no tail. Measured on the
first cuts, that stage either slewed its line for 10 ns after enable (C2) or, without a tail, drew
2.7 mA a section in oscillation and 23.4 mA in all (doc/notes/class-ab-current.rst). The stage now has
a pmos enable switch, a pmos pair with dc-coupled gates, an nmos pair with ac-coupled gates, an nmos
enable switch and a shared nmos tail mirrored from iref (1.6 mA at typical, 1.5 mA since D5), plus a clamp to vcm on each drive
node. Its ports are ``da db sa sb nbias ntail vcm en enb vdd vss``, and ringclock_bias has
``iref en nbias vcm en_int enb vdd vss``. The tail sits at the edge of saturation at typical and in
triode at slow, where the stage current follows nbias (1.40 mA at slow, stage_op bench).

D2, in-phase damping. ringclock_damp is a new cell in the core, one a section, and the range cell's
plate pull-downs are sized to damp as well (C1). The dampers' 320 fF is counted in the line's share,
so L_d is 560 pH and the line keeps 60 fF a conductor, 30 fF at the taps.

D3, range switch. The kit's switch gives about 2.8 ohm at 220 um, not 6 ohm, so the switch is 200 um.
With the plate pull-downs of D2 the off capacitance is 126.5 fF at slow and the branch Q 28.6 (range
bench, signoff run).

D4, tap buffer. A tailed pair does not fit 1.08 V at ss, because the threshold sum there is about
1.24 V. Each input is instead ac-coupled into a chain of four stages with separate ac-coupled nmos and
pmos gates, the pmos current set by a mirror, every device 0.2 um long against the kit's length
mismatch (doc/notes/buffer-offset.rst). Each conductor is thus decided against its own average
rather than against the other conductor, and the two chains share only their bias. With the line's
a and b in antiphase this gives the same edges, and the cell stays symmetric in a and b.

D5, bias. The gate bias of the pairs is driven with 300 uA into a 0.83 kohm shift resistor, with no
reservoir capacitor, so that it settles after a power-up within the start-up row (R5). The enable
driver gives en_int one inversion more than enb (R1). The reference diode is 6.8 um, so each tail
mirrors it 20 times (R2).

D6, drawn core. Eight identical slices of 70 um (gain stage, range cell, damper) sit in one row in
one orientation, with the bias at the left end; each stage's sense tracks reach one pitch upstream,
and stage 0 is fed by two TopMetal2 returns from slice 7. The line model's shunt capacitance is
reduced at a7 and b7 for those returns (X1). The ring benches simulate the core's extraction with
each transistor's fingers merged into one device, because Magic's finger-by-finger netlist ran
nine times slower and reads 44 fF a node more than the same devices with ng fingers
(doc/notes/core-line-load.rst). On the merged extraction the high range runs at 4.50 GHz and the
low range at 3.12 GHz at typical, both near the centres of their windows, so L_d stays at 560 pH.

D7, model bench. The plan started the two short transients of the extracted ring from a small
clockwise initial condition. An initial condition on the node voltages alone is a standing wave, half
clockwise and half counter-clockwise, and one on both ends of a line inductor sets a dc current
through it at the operating point. The bench instead launches the wave with a current pulse pair at
each section, one section delay after the one upstream, and runs 9 ns so that the low range has
settled at slow before eight periods are read from 5 ns. Both ranges ran clockwise at every corner
(lag of tap 4 behind tap 0 of 89.8 to 90.2 degrees, model bench). The model takes the core's node
admittance to a clockwise and to a counter-clockwise wave from an AC bench of the extracted core, so
the stage's transconductance and the passive load separate without a model of the stage; its
frequency is 1.2 to 2.1% low in the high range because the bench sees the stage at its operating
point only (doc/notes/model-accuracy.rst).
