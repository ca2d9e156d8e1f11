clock figures, quadrature
.include clock_sources.inc
.include ../../bench/clock_figures.inc
.end
