clock figures, duty_ck0
.include clock_sources.inc
.param width0=55p width270=80p
.include ../../bench/clock_figures.inc
.end
