clock figures, duty_ck270
.include clock_sources.inc
.param width270=55p width0=80p
.include ../../bench/clock_figures.inc
.end
