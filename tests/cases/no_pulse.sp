clock figures, no_pulse
.include clock_sources.inc
.param begin=31n
.include ../../bench/clock_figures.inc
.end
