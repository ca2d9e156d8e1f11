mode figures, modes_flat
.include modes_sources.inc
.param wave0=0 inphase0=0
.include ../../bench/modes.inc
.end
