* pmos_fingers, extracted by Magic
.subckt pmos_fingers d g s b
X0 d g s b sg13_lv_pmos ad=0.6p pd=6.4u as=0.6p ps=6.4u w=3u l=0.3u pre_layout=0
X1 s g d b sg13_lv_pmos ad=0.6p pd=6.4u as=0.6p ps=6.4u w=3u l=0.3u pre_layout=0
X2 d g s b sg13_lv_pmos ad=0.6p pd=6.4u as=0.6p ps=6.4u w=3u l=0.3u pre_layout=0
X3 s g d b sg13_lv_pmos ad=0.6p pd=6.4u as=0.6p ps=6.4u w=3u l=0.3u pre_layout=0
.ends pmos_fingers
