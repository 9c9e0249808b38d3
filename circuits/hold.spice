* hold capacitor and bleed

.subckt hold cds vclamp pd vss

* hold capacitor, 0.25 pF
* the bottom plate sits on vss, which shorts its parasitic
xch cds vss cap_cmim w=12.9u l=12.9u

* bleed switch, on while the column sleeps
* narrow and long to keep its leakage far below the droop budget
mbleed cds pd vclamp vss sg13_lv_nmos w=0.3u l=2u ng=1

* wire load
cw_cds cds vss 3f
.ends hold
