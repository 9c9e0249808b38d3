* integrator core

.subckt core vdd vss col vref vo cds vclamp rst rstb clamp ibias pd pdb

xota vdd vss vref col vo ibias pd pdb ota

* integrating capacitor, bottom plate on the driven side
xcint col vo cap_cmim w=36.5u l=36.5u
cintbp vo vss 20f

* column ballast
* 8 pF holds the integrating feedback factor near 0.15, so the ota runs
* 1e9 rad/s at the same loop crossing; the bottom plate sits on vss
xcol col vss cap_cmim w=73u l=73u

* reset path
* 60 kOhm keeps the reset loop's feedback factor near the integrating one,
* so one compensation suits both; its lag near the crossing is then 2 degrees
xrstn vo rst reset vss sg13_lv_nmos w=10u l=0.13u ng=2
xrstp vo rstb reset vdd sg13_lv_pmos w=10u l=0.13u ng=2
xrstr reset col vss rppd w=1u l=228u

* park col at vref while asleep
* defines col and vo in power-down, and the column wakes from the virtual ground
xpark col pd vref vss sg13_lv_nmos w=1u l=0.13u

* cds clamp
xcc cds vo cap_cmim w=25.8u l=25.8u
ccbp vo vss 10f
* long channel keeps the leakage off cds low at ff_hot
xclamp cds clamp vclamp vss sg13_lv_nmos w=1u l=0.5u ng=1

* wire loads
cwcol col vss 10f
cwvo vo vss 10f
cwreset reset vss 3f
cwcds cds vss 5f
.ends core
