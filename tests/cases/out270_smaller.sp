clock figures, out270_smaller
.include clock_sources.inc
.param out270=0.9
.include ../../bench/clock_figures.inc
.end
