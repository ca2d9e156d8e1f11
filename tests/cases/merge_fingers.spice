* three fingers of one device in both orientations, one other device, one wire
.subckt cell d g s vdd vss
X0 d g s vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u w=4u l=0.13u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=0.4p pd=2u as=0.7p ps=4u w=4u l=0.13u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=1u w=2u l=0.13u pre_layout=0
X3 d g vdd vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=8u l=0.13u pre_layout=0
C0 d vss 2e-15
.ends
