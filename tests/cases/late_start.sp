clock figures, late_start
.include clock_sources.inc
.param tapstart=7n
.include ../../bench/clock_figures.inc
.end
