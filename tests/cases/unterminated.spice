* unterminated, extracted by Magic
.subckt unterminated d g s b
X0 d g s b sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
