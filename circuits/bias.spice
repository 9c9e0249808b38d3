* bias generator
.subckt bias vdd vss pd pdb iota ibuf idac

* core mirror
xp1 nb pb vdd vdd sg13_lv_pmos w=2u l=2u
xp2 pb pb vdd vdd sg13_lv_pmos w=2u l=2u

* core diode
xn1 nb nb vss vss sg13_lv_nmos w=2u l=2u

* eight-fold partner over the resistor
xn2a pb nb ns vss sg13_lv_nmos w=2u l=2u
xn2b pb nb ns vss sg13_lv_nmos w=2u l=2u
xn2c pb nb ns vss sg13_lv_nmos w=2u l=2u
xn2d pb nb ns vss sg13_lv_nmos w=2u l=2u
xn2e pb nb ns vss sg13_lv_nmos w=2u l=2u
xn2f pb nb ns vss sg13_lv_nmos w=2u l=2u
xn2g pb nb ns vss sg13_lv_nmos w=2u l=2u
xn2h pb nb ns vss sg13_lv_nmos w=2u l=2u
xr ns vss vss rppd w=0.5u l=28u b=13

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

* ota output, 8 units
xo1 iota nb vss vss sg13_lv_nmos w=2u l=2u
xo2 iota nb vss vss sg13_lv_nmos w=2u l=2u
xo3 iota nb vss vss sg13_lv_nmos w=2u l=2u
xo4 iota nb vss vss sg13_lv_nmos w=2u l=2u
xo5 iota nb vss vss sg13_lv_nmos w=2u l=2u
xo6 iota nb vss vss sg13_lv_nmos w=2u l=2u
xo7 iota nb vss vss sg13_lv_nmos w=2u l=2u
xo8 iota nb vss vss sg13_lv_nmos w=2u l=2u

* buffer output, 2 units
xb1 ibuf nb vss vss sg13_lv_nmos w=2u l=2u
xb2 ibuf nb vss vss sg13_lv_nmos w=2u l=2u

* dac output, 2 units
xd1 idac nb vss vss sg13_lv_nmos w=2u l=2u
xd2 idac nb vss vss sg13_lv_nmos w=2u l=2u

* wire loads
cwnb nb vss 10f
cwpb pb vss 4f
cwns ns vss 3f
cwsu su vss 2f
cwsx sx vss 1f
.ends bias
