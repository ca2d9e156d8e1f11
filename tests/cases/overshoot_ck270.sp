clock figures, overshoot_ck270
.include clock_sources.inc
.param out270=1.02 ring270=0.36
.param out0=1.14 ring0=0.3
.include ../../bench/clock_figures.inc
.end
