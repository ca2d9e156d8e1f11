power-up figures, every high of ck180 at 75% of the supply
.include powerup_sources.inc
.param level180=0.9
.include ../../bench/powerup.inc
.end
