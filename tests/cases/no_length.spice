* no_length, extracted by Magic
.subckt no_length d g s b
X0 d g s b sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u pre_layout=0
.ends no_length
