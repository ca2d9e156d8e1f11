clock figures, lag_late_270
.include clock_sources.inc
.param lag270='0.75+10p/250p'
.include ../../bench/clock_figures.inc
.end
