range change figure, ck0 at 2 GHz
.include clock_sources.inc
.param per=500p
vlow low 0 pwl(0 1.2 12n 1.2 12.05n 0)
.include ../../bench/range_change.inc
.end
