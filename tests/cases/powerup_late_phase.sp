power-up figures, late_phase
.include powerup_sources.inc
.param start270=20n
.include ../../bench/powerup.inc
.end
