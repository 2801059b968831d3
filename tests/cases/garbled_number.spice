* garbled, extracted by Magic
.subckt garbled d g s b
X0 d g s b sg13_lv_nmos ad=1p pd=4u as=1p ps=4x w=2u l=0.13u pre_layout=0
.ends garbled
