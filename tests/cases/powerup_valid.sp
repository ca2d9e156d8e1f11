power-up figures, valid
.include powerup_sources.inc
.include ../../bench/powerup.inc
.end
