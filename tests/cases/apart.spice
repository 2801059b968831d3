* apart, extracted by Magic
.subckt apart d g h s b
X0 d g s b sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X1 d g s b sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.26u pre_layout=0
X2 d h s b sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X3 d g s b sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X4 d g s s sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X5 d g h b sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X6 d s cap_cmim l=10u w=10u
X7 d s cap_cmim l=10u w=10u
Cw0 d g 2e-15
Cw1 g s 3e-16
.ends apart
