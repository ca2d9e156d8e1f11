clock figures, out0_smaller
.include clock_sources.inc
.param out0=0.9
.include ../../bench/clock_figures.inc
.end
