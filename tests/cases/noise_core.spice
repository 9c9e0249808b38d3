* core with the extraction's device names, written by hand for the noise bench's groups
* The pre devices keep the drawn core's nets; a few post devices and wire
* capacitors stand for the rest.
.subckt core vdd vss col sense vref vo cds vclamp rst rstb clamp chop chopb ibias pd pdb
Xm0 xota_fa xota_ga xota_tail xota_tail sg13_lv_pmos w=0.0006 l=3e-07 ng=30 pre_layout=0
Xm1 xota_out1 xota_yg xota_lb vdd sg13_lv_pmos w=8e-05 l=4e-06 ng=8 pre_layout=0
Xm2 vdd ibias xota_tail vdd sg13_lv_pmos w=0.0001 l=1e-06 ng=50 pre_layout=0
Xm5 xota_sa xota_vbn xota_fa vss sg13_lv_nmos w=6e-05 l=4e-06 ng=30 pre_layout=0
Xm6 xota_fb xota_vbn xota_sb vss sg13_lv_nmos w=6e-05 l=4e-06 ng=30 pre_layout=0
Xm7 xota_fb xota_gb xota_tail xota_tail sg13_lv_pmos w=0.0006 l=3e-07 ng=30 pre_layout=0
Xm8 xota_ga chopb sense vss sg13_lv_nmos w=6e-05 l=1.3e-07 ng=12 pre_layout=0
X21 xota_lb vdd vss rppd l=13u w=0.5u b=0
Xm9 sense chop xota_gb vss sg13_lv_nmos w=6e-05 l=1.3e-07 ng=12 pre_layout=0
X25 col vo cap_cmim l=18.25u w=18.25u
Xm10 xota_tail xota_tail xota_tail xota_tail sg13_lv_pmos w=8e-05 l=3e-07 ng=4 pre_layout=0
Xm11 xota_ga chop vref vss sg13_lv_nmos w=6e-05 l=1.3e-07 ng=12 pre_layout=0
Xm21 xota_fa chopb xota_ca vss sg13_lv_nmos w=8e-06 l=1.3e-07 ng=1 pre_layout=0
Xm24 xota_gb chopb vref vss sg13_lv_nmos w=6e-05 l=1.3e-07 ng=12 pre_layout=0
Xm25 xota_fb chop xota_ca vss sg13_lv_nmos w=8e-06 l=1.3e-07 ng=1 pre_layout=0
X144 xota_sb vss vss rhigh l=4.3u w=4u b=0
Xm30 xota_ca xota_vcn xota_yg vss sg13_lv_nmos w=3e-05 l=6e-07 ng=4 pre_layout=0
Xm32 xota_fa chop xota_cb vss sg13_lv_nmos w=8e-06 l=1.3e-07 ng=1 pre_layout=0
Xm34 xota_fb chopb xota_cb vss sg13_lv_nmos w=8e-06
+ l=1.3e-07 ng=1 pre_layout=0
X205 xota_sa vss vss rhigh l=4.3u w=4u b=0
Xm22 cds clamp vclamp vss sg13_lv_nmos w=1e-06 l=5e-07 ng=1 pre_layout=0
Cw0 xota_ga xota_tail 3e-14
Cw1 xota_ga xota_fa 1e-14
Cw2 sense xota_gb 7e-15
Cw3 vref xota_gb 7e-15
Cw4 xota_ga xota_ga 5e-15
Cw5 vdd vss 2e-14
.ends core

.subckt ota vdd vss inp inn out ibias pd pdb chop chopb
xpaira1 fa ga tail tail sg13_lv_pmos w=300u l=0.3u ng=15
.ends ota
