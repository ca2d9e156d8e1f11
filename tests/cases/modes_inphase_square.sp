mode figures, modes_inphase_square
.include modes_sources.inc
.param wave_floor=5u inphase_square=0.2u inphase_square_rate=-10g
.include ../../bench/modes.inc
.end
