* three fingers of one device, one of them written source first, beside two that differ
.subckt cell d g s b g2
X0 d g s b sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=4u pre_layout=0
X1 s g d b sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=4u pre_layout=0
X2 d g s b sg13_lv_nmos ad=0.38p pd=2.38u
+ as=0.38p ps=2.38u w=2u l=4u pre_layout=0
X3 d g s b sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u pre_layout=0
X4 d g2 s b sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=4u pre_layout=0
X5 d s vss cap_cmim l=18.25u w=18.25u
Cw0 d g 4.6611e-16
.ends cell
