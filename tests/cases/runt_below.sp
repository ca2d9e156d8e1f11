clock figures, runt_below
.include clock_sources.inc
.param runt=0.72
.include ../../bench/clock_figures.inc
.end
