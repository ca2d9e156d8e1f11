range change figure, low never moves
.include clock_sources.inc
vlow low 0 0
.include ../../bench/range_change.inc
.end
