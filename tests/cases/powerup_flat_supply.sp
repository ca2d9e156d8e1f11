power-up figures, flat_supply
.include powerup_sources.inc
.param vstart=1.2
.include ../../bench/powerup.inc
.end
