clock figures, runt
.include clock_sources.inc
.param runt=0.36
.include ../../bench/clock_figures.inc
.end
