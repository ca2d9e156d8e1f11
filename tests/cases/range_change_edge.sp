range change figure, low rises at 12 ns, ck0 at 4 GHz
.include clock_sources.inc
vlow low 0 pwl(0 0 12n 0 12.05n 1.2)
.include ../../bench/range_change.inc
.end
