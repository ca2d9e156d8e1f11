.subckt ringclock_damp a b vss
xca a mid cap_cmim w=12.9u l=12.9u     ; about 250 fF, lossless for the pair, counted in the line capacitance
xcb b mid cap_cmim w=12.9u l=12.9u
xr mid vss vss rsil w=2u l=4u          ; about 14 ohm, matches 1/(omega c) of the in-phase path near 22 GHz
xwm mid vss cparasitic c=5f
.ends
