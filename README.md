# ringclock

ringclock is a four-phase rotary traveling-wave clock source for the clock-and-data-recovery receiver
of an optical-link chip, on IHP SG13G2 with sg13_lv MOS at 1.2 V. A differential Mobius line of eight
lumped RLGC sections carries one wave round the ring in half a period, so each section carries 22.5
degrees and the taps on both conductors of sections 0 and 4 give 0, 90, 180 and 270 degrees. One
static pin selects a high range near 4.6 GHz or a low range near 3.1 GHz. The main figure is
quadrature accuracy at the buffer outputs.

Every section has a cross-coupled inverter pair whose gates sense the section upstream of the node
that its drains drive, so only the clockwise wave gains (the offset-CCIP technique, applied in every
section). The nmos gates are ac-coupled and the pair shares one nmos tail, so the stage current is
fixed at 1.5 mA and no gate-source voltage stands in the stack. While disabled, the line is clamped at
its working level, so that enable moves no gate charge. Each section also carries a switched
cap_cmim pair for the range and a damper that takes the energy out of in-phase modes of the ring.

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

RESULTS_TABLE

## Use

The project needs ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the project's
sign-off command, which is installed on the machine. Only a run whose last line reads SIGNOFF PASS is
signed off. A run that ends SIGNOFF OPEN has failed only items listed in `signoff/pending`, which is
printed at the end of every check.

| Command | What it does |
|---|---|
| `make check` | the test command that CI runs: the measurement cases, `signoff run` on every configuration in `signoff/`, the open list, and a closing "N passed, N failed" line |
| `make sim` | osc_high at typical, printing its figures (`make sim-low` for the low range) |
| `make sweep` | the direction sweep over 16 noise seeds at typical, written to `doc/runs/` (`sweep-slow`, `sweep-fast` at the other corners) |
| `make plots` | the waveform plots in `doc/img/` |

CI_TIME

## Documents

- `doc/design_review.rst`: the review of the plan, the cases found later, and the departures from the plan.
- `doc/notes/`: one note for each design failure met, with its cause and fix.
- `doc/runs/`: recorded runs made outside CI.
