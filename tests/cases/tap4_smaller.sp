clock figures, tap4_smaller
.include clock_sources.inc
.param tap0=0.5
.param tap4=0.3
.include ../../bench/clock_figures.inc
.end
