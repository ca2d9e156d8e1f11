mode figures, modes_linear
.include modes_sources.inc
.include ../../bench/modes.inc
.end
