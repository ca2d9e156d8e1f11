power-up figures, dead output
.include powerup_sources.inc
.param level180=0
.include ../../bench/powerup.inc
.end
