clock figures, half_frequency
.include clock_sources.inc
.param per=500p
.include ../../bench/clock_figures.inc
.end
