.subckt ringclock_damp a b vss
xca a mid cap_cmim w=14.6u l=14.6u     ; about 320 fF, lossless for the pair, counted in the line capacitance
xcb b mid cap_cmim w=14.6u l=14.6u
xr mid vss vss rsil w=2u l=3.2u        ; about 11 ohm, matches 1/(omega c) of the in-phase path near 22 GHz
.ends
