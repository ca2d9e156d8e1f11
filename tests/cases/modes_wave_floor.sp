mode figures, modes_wave_floor
.include modes_sources.inc
.param wave_floor=20u inphase_square=0.1u
.include ../../bench/modes.inc
.end
