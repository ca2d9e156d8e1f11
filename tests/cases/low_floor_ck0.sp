clock figures, low_floor_ck0
.include clock_sources.inc
.param base0=0.18 base270=0.06
.include ../../bench/clock_figures.inc
.end
