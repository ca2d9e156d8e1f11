power-up figures, all four phases rise together once, then start in order 1 ns later
.include powerup_sources.inc
.param early=1.2 late=1n
.include ../../bench/powerup.inc
.end
