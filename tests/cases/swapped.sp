clock figures, swapped
.include clock_sources.inc
.param lag90=0.5 lag180=0.25
.include ../../bench/clock_figures.inc
.end
