clock figures, lag_late_90
.include clock_sources.inc
.param lag90='0.25+10p/250p'
.include ../../bench/clock_figures.inc
.end
