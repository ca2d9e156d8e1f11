clock figures, low_floor_ck270
.include clock_sources.inc
.param base270=0.18 base0=0.06
.include ../../bench/clock_figures.inc
.end
