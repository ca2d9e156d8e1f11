clock figures, tap0_smaller
.include clock_sources.inc
.param tap0=0.3
.param tap4=0.5
.include ../../bench/clock_figures.inc
.end
