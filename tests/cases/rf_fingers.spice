* rf_fingers, extracted by Magic
.subckt rf_fingers d g s b
X0 d g s b sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0 rfmode=1
X1 s g d b sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0 rfmode=1
X2 d g s b sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0 rfmode=1
.ends rf_fingers
