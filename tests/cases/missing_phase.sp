clock figures, missing_phase
.include clock_sources.inc
.param out180=0
.include ../../bench/clock_figures.inc
.end
