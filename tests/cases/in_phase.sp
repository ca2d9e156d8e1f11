clock figures, in_phase
.include clock_sources.inc
.param lag90=0 lag180=0 lag270=0
.include ../../bench/clock_figures.inc
.end
