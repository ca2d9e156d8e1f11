clock figures, overshoot_ck0
.include clock_sources.inc
.param out0=1.02 ring0=0.36
.param out270=1.14 ring270=0.3
.include ../../bench/clock_figures.inc
.end
