clock figures, restart
.include clock_sources.inc
.param enfall=2n enagain=3n
.include ../../bench/clock_figures.inc
.end
