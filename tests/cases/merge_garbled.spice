* a finger with its width missing
.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u l=0.13u pre_layout=0
.ends
