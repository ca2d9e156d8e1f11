clock figures, no_enable
.include clock_sources.inc
.param enlevel=0
.include ../../bench/clock_figures.inc
.end
