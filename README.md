# ringclock

ringclock is a four-phase rotary traveling-wave clock source for the clock-and-data-recovery receiver
of an optical-link chip, on IHP SG13G2 with sg13_lv MOS at 1.2 V. A differential Mobius line of eight
lumped RLGC sections carries one wave round the ring in half a period, so each section carries 22.5
degrees and the taps on both conductors of sections 0 and 4 give 0, 90, 180 and 270 degrees. One
static pin selects a high range near 4.6 GHz or a low range near 3.1 GHz. The main figure is
quadrature accuracy at the buffer outputs.

Every section has a cross-coupled inverter pair whose gates sense the section upstream of the node
that its drains drive (the offset-CCIP technique, applied in every section), so the clockwise wave
grows fastest and sets the direction at start-up. The counter-clockwise wave has gain too. A
counter-clockwise wave that a disturbance has brought to full swing runs on, at a lower frequency and
with the phases reversed, until en is cycled. The nmos gates are ac-coupled, so no gate-source voltage
stands in the stack, and the two nmos devices share one tail mirrored from iref, so the stage current
(1.5 mA at typical) does not grow with the swing. While disabled, the line is clamped near its working
level, so that little gate charge moves at enable. Each section also carries a switched cap_cmim pair
for the range and a damper that takes the energy out of in-phase modes of the ring. The eight sections
are drawn as one slice placed eight times in a row, and stage 0 senses a7 and b7 through two returns
along the row.

```
      line (model): a0..a7, b0..b7, a7 -> b0 and b7 -> a0 cross over
node:   a0/b0       a1/b1       a2/b2   ...   a7/b7
          |           |           |             |
        [gm0] <---- [gm1] <---- [gm2]   ...   [gm7]    gm k drives node k, senses node k-1
        [rng0]      [rng1]      [rng2]  ...   [rng7]   range capacitors, switched by low
        [damp0]     [damp1]     [damp2] ...   [damp7]  in-phase damper
        bias: iref -> tail and pair gate bias, working level vcm; en -> enable drivers
buf0: a0, b0 -> ck0, ck180             buf4: a4, b4 -> ck90, ck270      (50 fF on each output)
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | input | 1 runs the ring, 0 opens every stage's enable switches and clamps the line |
| low | input | range select, static: 0 high range, 1 low range |
| iref | input | reference current into the bias, 100 uA nominal, sunk to vss |
| ck0, ck90, ck180, ck270 | output | clockwise phases, CMOS levels, 50 fF load each |

## Results

The core (gain stages, range cells, dampers and bias) is drawn by script and checked for DRC and
LVS. The ring figures below come from `signoff run signoff/ringclock.toml` in the clean-clone CI run
of this design (benches osc_high and osc_low at typical, slow and fast, and over 8 fixed-seed
mismatch samples at typical). Those benches simulate the extracted core, with each transistor's
fingers merged back into one device, together with the line model and the schematic tap buffers.
Each figure is the worst over the corners or samples that its row names. The datasheet
(`doc/datasheet.rst`) gives every row with its minimum, typical and maximum, the enable and power-up
sequence, and the model's use.

| Row of the specification | Limit | High range | Low range | Where | View |
|---|---|---|---|---|---|
| frequency | 4.0 to 5.2 / 2.6 to 3.6 GHz | 4.36 to 4.66 GHz | 2.99 to 3.27 GHz | three corners (typical 4.50 and 3.12) | extracted core |
| clockwise rotation | every run | all clockwise | all clockwise | three corners and 8 mismatch samples | extracted core |
| start-up to 90% of final amplitude | at most 20 ns | 2.36 ns | 6.78 ns | slow | extracted core |
| adjacent-tap phase error | at most 8 degrees | 0.42 degrees | 0.28 degrees | three corners | extracted core |
| adjacent-tap phase error over the mismatch run | at most 8 degrees | 8.20 degrees, missed (3 of 100 samples above 8) | 8.06 degrees, missed (1 of 100) | 100 samples, typical (`make mismatch`, outside CI) | schematic |
| adjacent-tap phase error, CI's mismatch samples | at most 8 degrees | 3.98 degrees | 3.94 degrees | 8 samples, typical | extracted core with mismatch |
| differential tap swing | at least 600 mV pp | 1582 mV | 894 mV | slow | extracted core |
| supply current with buffers | at most 20 mA | 18.54 mA | 17.87 mA | typical | extracted core |
| outputs, lowest high less highest low of every cycle | at least 90% of vdd | 85.4% at slow, missed (94.2% typical) | 95.5% at slow (97.7% typical) | three corners | extracted core |
| phase error (stretch) | at most 3 degrees | 3.98 degrees over mismatch, missed | 3.94 degrees over mismatch, missed | as above | extracted core |
| phase noise at 1 MHz (stretch, Leeson estimate from .noise) | at most -100 dBc/Hz | -110.5 dBc/Hz | | fast, the worst corner | schematic stage, with the bench's own swing |
| model against transistors | within 3% | 1.18 to 2.07% | 0.35 to 0.83% | three corners | model against extracted core |

Every output figure is read cycle by cycle: a high's level is the lowest voltage over the middle half
of its high time, a low's the highest over the middle half of its low time, each time is held against
half a period, and the four phases must rise in order in every cycle of ck0 (bench/levels.inc and
bench/outputs.inc, with known-answer cases in tests/cases). Read this way, the high range at slow
reaches only 91.8% high and 6.5% low (osc_high, extracted core, the CI run), so the outputs' clock_high
row is open there
(doc/notes/output-checker-first-reading.rst); the peak-to-peak figure with the overshoot was 109.4%.

Power-up with en tied high and a 5 ns supply ramp from 0 V gives valid outputs 17.5 ns (high range)
and 16.7 ns (low range) after the supply reaches 1.08 V at the slow corner, with the reference current
present from the start of the ramp, and a re-enable 5 ns after a disable restarts the line in 2.6 and
7.2 ns (powerup and reenable benches, extracted core). A supply step much faster than that ramp brings
the low range at slow to 90% of its final amplitude only after more than 20 ns (20.4 ns with a 0.1 ns
step, powerup_low deck with only the ramp changed, extracted, one run outside CI), so where the supply
can rise faster, en should be held low until it has settled. While en is low the tap buffers are
switched off. Before the first enable the outputs are held at 0.03% of vdd or less and the IP draws
0.40 mA at typical (disabled bench). After en falls while the ring runs, the outputs toggle briefly,
then rise together part-way toward vdd and can cross vdd/2 before they settle low. The first pulses
after enable are irregular, because all four outputs rise together and the buffer's self-bias restarts
from 0 V: over every output's first 20 pulses the lowest high is 78.4% of vdd and the highest low
49.2% at slow, which enable_pulses, enable_peaks and enable_valleys hold open
(doc/img/enable_edges.png). The release of each output at its own low phase in phase order, with a
ready pin, is not built yet.

A change of the range pin while the ring runs keeps clockwise rotation, and over the eight periods
that start 2 ns after the edge the frequency is inside the new range's window, the phases come in
order in every cycle and the phase error is at most 3.94 degrees (high range at slow) at every corner
(range_down and range_up benches, extracted core). With iref 10% above its nominal the IP draws 19.34 mA at typical, and with it 10%
below the low range swings 830 mV pp at slow (iref_high and iref_low benches). The real-number model
(model/ringclock.sv) takes its parameters from block benches at each corner and agrees with the
extracted ring within 2.07% in the high range and 0.83% in the low range; its use and limits are in
`doc/datasheet.rst`. Over 100 mismatch samples at typical on the schematic every sample ran
clockwise, and the worst phase error was 8.20 and 8.06 degrees, a miss in three and one samples. About
2.9 degrees of every sample comes from the schematic core's unbalanced line trim, which the drawn core
does not have (`doc/runs/mismatch.md`, listed in `signoff/pending`).

The core alone (`signoff/ringclock_core.toml`) passes DRC, LVS and its line-load row, and its
planted layout fault fails LVS. The drawn range cell and damper (`signoff/ringclock_range.toml`) pass
DRC and LVS, and the range cell's off-state load misses its budget bar (184.7 fF at slow against
130 fF). The block benches, and the whole ring on the extracted core, at the crossings of the
specification's ranges are recorded in `doc/runs/crossings.md`, misses included. That record was made
before the tap buffer's output stage moved to 0.13 um; the buffer's own runs at the crossings since
then, and the whole ring at ss, 85 C, 1.08 V (102.0% output swing, peak-to-peak before the per-cycle reading), are in
`doc/notes/buffer-current-drive.rst`.

![osc_low at typical](doc/img/osc_low_tt.png)

![the drawn core](doc/img/ringclock_core.png)

The waveform plots in `doc/img` are generated by `make plots` (scripts/plot_waves.py and
scripts/plot_enable.py) from the typical decks on the extracted core, and the layout picture by
`make gds`. The direction sweep over 16 noise seeds in both ranges gave 32 clockwise
runs of 32 at each of the typical, slow and fast corners, and the copy with the offset reversed
gave 32 counter-clockwise runs of 32 at each corner (`doc/runs/direction_sweep_*.md`). That sweep
ran on the schematic core before the bias changes of the drawn design and has not been run again.
The open items, with their best figures, are listed in `signoff/pending`. A release attempt (`signoff run --release` on each
configuration, `doc/runs/release.md`) passed the core's configuration, left the range cell's open on
its out-of-reach row, and failed the whole clock source on the three open rows of the tap buffer.

## Use

The project needs ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, KLayout's Python module under
`PYTHON_EXE` for the layout scripts, Magic and Netgen, Icarus Verilog for the model, and `signoff`, the project's sign-off
command, which is installed on the machine. Only a run whose last line reads SIGNOFF PASS is signed
off. A run that ends SIGNOFF OPEN has failed only items listed in `signoff/pending`, which is
printed at the end of every check.

| Command | What it does |
|---|---|
| `make check` | the test command that CI runs: the measurement, netlist and model cases, the layouts and the core's extraction, `signoff run` on every configuration in `signoff/`, the open list, and a closing "N passed, N failed" line |
| `make gds` | the layouts of the core, the range cell and the damper in `build/gds/`, from `layout/`, and the picture `doc/img/ringclock_core.png` |
| `make extract` | `make gds`, then the core's extraction and its merged-finger netlist in `build/extracted/`, which the ring benches simulate |
| `make sim` | osc_high at typical, printing its figures (`make sim-low` for the low range); needs `make extract` first |
| `make model` | the model bench at typical: block benches, the model and its testbench in Icarus, and the extracted ring |
| `make crossings` | each block's shortest bench, and osc_high and osc_low on the extracted core, at the crossings of the specification's ranges, written to `doc/runs/crossings.md` |
| `make mismatch` | osc_high and osc_low over 100 fixed-seed mismatch samples at typical on the schematic, written to `doc/runs/mismatch.md` and `.csv` |
| `make sweep` | the direction sweep over 16 noise seeds at typical, written to `doc/runs/` (`sweep-slow`, `sweep-fast` at the other corners) |
| `make plots` | the waveform plots in `doc/img/` (needs matplotlib) |
| `make datasheet` | the datasheet's plots and its characteristics table (`doc/datasheet_tables.rst`) from the last signoff run here (needs matplotlib) |

`make check` on a clean clone with an empty HOME took 1945 s in the last run on the 8 cores of a
2.0 GHz Xeon machine (about 199 CPU-minutes, with nothing else running); its sign-off run of
`signoff/ringclock.toml` took 1704 s and 11430 CPU-seconds, of which the planted faults took 457 s.
The run before it took 1870 s, and one in an earlier session on the same circuits took 1106 s, 935 s
and 5929 CPU-seconds. The 30-minute aim is therefore missed by two to three minutes on this machine's
8 cores, and about 100 minutes are to be expected on 2. The model bench costs about one osc transient
a corner (about 170 s at slow on one thread, an earlier run). This run did not time single transients.

## Documents

- `doc/datasheet.rst`: the reference manual for an integrator, with the characteristics of every row and the model's use.
- `doc/design_review.rst`: the review of the plan, the cases found later, and the departures from the plan.
- `doc/notes/`: one note for each design failure met, with its cause and fix.
- `doc/runs/`: recorded runs made outside CI.
- `layout/`: one script for each drawn cell; CI builds the GDS from them.
