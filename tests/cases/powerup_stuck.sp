power-up figures, stuck
.include powerup_sources.inc
.param level180=0.6
.include ../../bench/powerup.inc
.end
