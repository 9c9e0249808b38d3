* output buffer

.subckt buffer vdd vss in out ibias pd pdb

* bias mirror
* unit pmos 4u/2u at 1 uA, long for output resistance
mb ibias ibias vdd vdd sg13_lv_pmos w=4u l=2u ng=1
* tail, two units
mt tail ibias vdd vdd sg13_lv_pmos w=8u l=2u ng=2
* second-stage source, sixteen units
mo out ibias vdd vdd sg13_lv_pmos w=64u l=2u ng=16

* input pair
* wide pmos in weak inversion keeps its source low enough for a 0.5 V input at ss_cold;
* the bulk sits on the tail to remove the body effect
mi1 first in tail tail sg13_lv_pmos w=20u l=2u ng=4
mi2 mirror out tail tail sg13_lv_pmos w=20u l=2u ng=4

* load mirror
* same density and length as the second stage, so the systematic offset nulls
ml1 mirror mirror vss vss sg13_lv_nmos w=2u l=2u ng=1
ml2 first mirror vss vss sg13_lv_nmos w=2u l=2u ng=1

* second stage
mg out first vss vss sg13_lv_nmos w=32u l=2u ng=8

* compensation
* series resistor moves the right-half-plane zero into the left half-plane
xrz first zero vss rppd w=0.5u l=16u
* bottom plate on out, where 5 pF of load already sits
xcc zero out cap_cmim w=28u l=28u
cbottom out vss 8f

* power-down
* pdb low pulls the bias line to vdd, and pd high parks the second-stage gate at vss
mpd_bias ibias pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
mpd_first first pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
mpd_mirror mirror pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* wire loads
cw_ibias ibias vss 5f
cw_tail tail vss 3f
cw_first first vss 3f
cw_mirror mirror vss 2f
cw_zero zero vss 2f
.ends buffer
