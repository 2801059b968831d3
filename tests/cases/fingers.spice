* fingers, extracted by Magic
.subckt fingers d g s b
X0 d g s b sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X1 s g d b sg13_lv_nmos ad=0.5p pd=3u as=0.25p ps=2.5u w=2u l=0.13u pre_layout=0
X2 d g s b sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=1.5u w=2u
+ l=0.13u pre_layout=0
X3 d g s b sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X4 d g s b sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=0.5u l=0.13u pre_layout=0
X5 s g d b sg13_lv_nmos ad=0.2p pd=1.5u as=0.2p ps=1.5u w=0.5u l=0.13u pre_layout=0
C0 d s 1.5e-15
.ends fingers
