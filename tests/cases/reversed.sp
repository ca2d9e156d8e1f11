clock figures, reversed
.include clock_sources.inc
.param lag90=0.75
.param lag270=0.25
.include ../../bench/clock_figures.inc
.end
