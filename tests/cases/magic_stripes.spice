* two transistors as Magic writes them: stripes of their own, one turned, and a dummy
.subckt pair a b g vss
X0 a g b vss sg13_lv_nmos ad=2p pd=6u as=1p ps=3u w=7u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=1p pd=3u as=2p ps=6u w=7u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=7u l=0.26u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=2p pd=6u as=2p ps=6u w=7u l=0.13u pre_layout=0
X4 a b vss rppd l=38u w=0.5u b=0
Cw0 a g 1.5e-15
.ends pair
