* integrator core

.subckt core vdd vss col sense vref vo cds vclamp rst rstb clamp chop chopb ibias pd pdb

* ota, its inverting input on sense, which the column ties to col
xota vdd vss vref sense vo ibias pd pdb chop chopb ota

* integrating capacitor, bottom plate on the driven side
xcint col vo cap_cmim w=36.5u l=36.5u

* column ballast
* 8 pF holds the integrating feedback factor near 0.15, so the ota's
* 1.4e9 rad/s at tt crosses near 22 MHz; the bottom plate sits on vss
xcol col vss cap_cmim w=73u l=73u

* reset path
* 60 kOhm keeps the reset loop's feedback factor near the integrating one,
* so one compensation suits both; it costs about 4 degrees against the
* integrating loop
xrstn vo rst reset vss sg13_lv_nmos w=10u l=0.13u ng=2
xrstp vo rstb reset vdd sg13_lv_pmos w=10u l=0.13u ng=2
xrstr reset col vss rppd w=1u l=228u

* park col at vref while asleep
* defines col and vo in power-down, and the column wakes from the virtual ground
xpark col pd vref vss sg13_lv_nmos w=1u l=0.13u

* cds clamp
xcc cds vo cap_cmim w=25.8u l=25.8u
* long channel keeps the leakage off cds low at ff_hot
xclamp cds clamp vclamp vss sg13_lv_nmos w=1u l=0.5u ng=1

.ends core
