* bias generator
.subckt bias vdd vss pd pdb iota ibuf

* core mirror
* Every core device is four 2 um fingers, and the resistor a quarter, so the
* core runs at four times the unit current with the same current density.
* Its noise in iota is then half as large.
xp1 nb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=4
xp2 pb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=4

* core diode
xn1 nb nb vss vss sg13_lv_nmos w=8u l=2u ng=4

* eight-fold partner over the resistor
xn2a pb nb ns vss sg13_lv_nmos w=8u l=2u ng=4
xn2b pb nb ns vss sg13_lv_nmos w=8u l=2u ng=4
xn2c pb nb ns vss sg13_lv_nmos w=8u l=2u ng=4
xn2d pb nb ns vss sg13_lv_nmos w=8u l=2u ng=4
xn2e pb nb ns vss sg13_lv_nmos w=8u l=2u ng=4
xn2f pb nb ns vss sg13_lv_nmos w=8u l=2u ng=4
xn2g pb nb ns vss sg13_lv_nmos w=8u l=2u ng=4
xn2h pb nb ns vss sg13_lv_nmos w=8u l=2u ng=4
* rppd, 107 um for the same 3.68 uA into iota at tt as before; its +170 ppm/K
* leaves the current nearly flat in temperature (2.51 uA at ss_cold, 5.32 at
* ff_hot)
xr ns vss vss rppd w=0.5u l=107u

* start-up
xs1 pb su sx vss sg13_lv_nmos w=0.5u l=0.5u
xs2 sx pdb nb vss sg13_lv_nmos w=0.5u l=0.5u
* pull-up kept weak and long so that it costs tens of nA while the core runs
xsua su pd sux vdd sg13_lv_pmos w=0.15u l=40u
xsub sux pd vdd vdd sg13_lv_pmos w=0.15u l=40u
* pull-down leakage at ff_hot must stay below the pull-up current
xsd su nb vss vss sg13_lv_nmos w=1u l=1u

* power-down clamps
xdp pb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xdn nb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
* precharge the start-up gate while down so that the core kicks at once on release
xdsu su pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* ota output, twice the core current
xo1 iota nb vss vss sg13_lv_nmos w=2u l=2u
xo2 iota nb vss vss sg13_lv_nmos w=2u l=2u
xo3 iota nb vss vss sg13_lv_nmos w=2u l=2u
xo4 iota nb vss vss sg13_lv_nmos w=2u l=2u
xo5 iota nb vss vss sg13_lv_nmos w=2u l=2u
xo6 iota nb vss vss sg13_lv_nmos w=2u l=2u
xo7 iota nb vss vss sg13_lv_nmos w=2u l=2u
xo8 iota nb vss vss sg13_lv_nmos w=2u l=2u

* buffer output, half the core current
xb1 ibuf nb vss vss sg13_lv_nmos w=2u l=2u
xb2 ibuf nb vss vss sg13_lv_nmos w=2u l=2u

* iota bypass
* The ota's tail and its sink legs filter the bias noise unequally above
* 1 MHz, where its single-ended mirror no longer rejects the difference.
* 1 pF on iota puts a pole near 15 MHz on every copy alike; 5 pF halved
* that noise but took a microsecond to charge at wake.
xbyp iota vdd cap_cmim w=25.8u l=25.8u

* wire loads
cwnb nb vss 10f
cwpb pb vss 4f
cwns ns vss 3f
cwsu su vss 2f
cwsx sx vss 1f
.ends bias
