* core loop gain, integrating and in reset, both chop states

* row gate of circuits/rowsel.spice
* The kit's MOS are subcircuits, and signoff turns m into x only in listed
* cells, so the gate is repeated here with x devices.
.subckt rowsel a b sel selb vdd vss
xn a sel b vss sg13_lv_nmos w=26u l=0.13u ng=13
xp a selb b vdd sg13_lv_pmos w=20u l=0.13u ng=10
.ends rowsel

* unselected row gates on col
.subckt offgates col vd vdd vss
x0 col vd vss vdd vdd vss rowsel
x1 col vd vss vdd vdd vss rowsel
x2 col vd vss vdd vdd vss rowsel
x3 col vd vss vdd vdd vss rowsel
x4 col vd vss vdd vdd vss rowsel
x5 col vd vss vdd vdd vss rowsel
x6 col vd vss vdd vdd vss rowsel
x7 col vd vss vdd vdd vss rowsel
x8 col vd vss vdd vdd vss rowsel
x9 col vd vss vdd vdd vss rowsel
x10 col vd vss vdd vdd vss rowsel
x11 col vd vss vdd vdd vss rowsel
x12 col vd vss vdd vdd vss rowsel
x13 col vd vss vdd vdd vss rowsel
x14 col vd vss vdd vdd vss rowsel
x15 col vd vss vdd vdd vss rowsel
x16 col vd vss vdd vdd vss rowsel
x17 col vd vss vdd vdd vss rowsel
x18 col vd vss vdd vdd vss rowsel
x19 col vd vss vdd vdd vss rowsel
x20 col vd vss vdd vdd vss rowsel
x21 col vd vss vdd vdd vss rowsel
x22 col vd vss vdd vdd vss rowsel
x23 col vd vss vdd vdd vss rowsel
x24 col vd vss vdd vdd vss rowsel
x25 col vd vss vdd vdd vss rowsel
x26 col vd vss vdd vdd vss rowsel
x27 col vd vss vdd vdd vss rowsel
x28 col vd vss vdd vdd vss rowsel
x29 col vd vss vdd vdd vss rowsel
x30 col vd vss vdd vdd vss rowsel
.ends offgates

* supplies and bench references through 50 Ohm
vdd vdd 0 {vdd}
vvd vd_src 0 0.75
rvd vd_src vd 50
vvb vb_src 0 0.15
rvb vb_src vb 50
vvref vref_src 0 0.45
rvref vref_src vref 50
vvclamp vclamp_src 0 0.33
rvclamp vclamp_src vclamp 50

* bias block of the column, one a copy
* Its schematic is included rather than listed, so the core stays the only
* cell of this configuration and each corner runs the ota at the current
* that the bias block gives there.
.include $ROOT/circuits/bias.spice

* control levels, awake with the clamp closed
vpd pd 0 0
vpdb pdb 0 {vdd}
vclamp_gate clamp 0 {vdd}
vrst_on rst_on 0 {vdd}
vrstb_on rstb_on 0 0
vrst_off rst_off 0 0
vrstb_off rstb_off 0 {vdd}
vchop_a chop_a 0 0
vchopb_a chopb_a 0 {vdd}
vchop_b chop_b 0 {vdd}
vchopb_b chopb_b 0 0

* integrating, chop state A
xcore1 vdd 0 col1 sense1 vref vo1 cds1 vclamp rst_off rstb_off clamp chop_a chopb_a ibias1 pd pdb core
xbias1 vdd 0 pd pdb ibias1 ibuf1 bias
xbufload1 ibuf1 ibuf1 vdd vdd sg13_lv_pmos w=2u l=2u
vinj1 sense1 col1 dc 0 ac 0
iinj1 0 col1 dc 0 ac 0
cload1 vo1 0 2p
chold1 cds1 0 0.33p
rbleed1 cds1 vclamp 1e9
cwire1 col1 0 0.6p
cdac1 col1 0 0.15p
xoff1 col1 vd vdd 0 offgates
xpixgate1 col1 pix1 vdd 0 vdd 0 rowsel
rpix1 pix1 vd r={20e3*exp(-0.02*(temper-27))}
xblindgate1 col1 blind1 vdd 0 vdd 0 rowsel
rblind1 blind1 vb r={20e3*exp(-0.02*(temper-27))}
* the integrator has no dc feedback, so this inductor holds vo at the
* column level and opens above a few hertz
lhold1 vo1 col1 1e6

* integrating, chop state B
xcore2 vdd 0 col2 sense2 vref vo2 cds2 vclamp rst_off rstb_off clamp chop_b chopb_b ibias2 pd pdb core
xbias2 vdd 0 pd pdb ibias2 ibuf2 bias
xbufload2 ibuf2 ibuf2 vdd vdd sg13_lv_pmos w=2u l=2u
vinj2 sense2 col2 dc 0 ac 0
iinj2 0 col2 dc 0 ac 0
cload2 vo2 0 2p
chold2 cds2 0 0.33p
rbleed2 cds2 vclamp 1e9
cwire2 col2 0 0.6p
cdac2 col2 0 0.15p
xoff2 col2 vd vdd 0 offgates
xpixgate2 col2 pix2 vdd 0 vdd 0 rowsel
rpix2 pix2 vd r={20e3*exp(-0.02*(temper-27))}
xblindgate2 col2 blind2 vdd 0 vdd 0 rowsel
rblind2 blind2 vb r={20e3*exp(-0.02*(temper-27))}
lhold2 vo2 col2 1e6

* reset, chop state A
xcore3 vdd 0 col3 sense3 vref vo3 cds3 vclamp rst_on rstb_on clamp chop_a chopb_a ibias3 pd pdb core
xbias3 vdd 0 pd pdb ibias3 ibuf3 bias
xbufload3 ibuf3 ibuf3 vdd vdd sg13_lv_pmos w=2u l=2u
vinj3 sense3 col3 dc 0 ac 0
iinj3 0 col3 dc 0 ac 0
cload3 vo3 0 2p
chold3 cds3 0 0.33p
rbleed3 cds3 vclamp 1e9
cwire3 col3 0 0.6p
cdac3 col3 0 0.15p
xoff3 col3 vd vdd 0 offgates
xpixgate3 col3 pix3 vdd 0 vdd 0 rowsel
rpix3 pix3 vd r={20e3*exp(-0.02*(temper-27))}
xblindgate3 col3 blind3 vdd 0 vdd 0 rowsel
rblind3 blind3 vb r={20e3*exp(-0.02*(temper-27))}

* reset, chop state B
xcore4 vdd 0 col4 sense4 vref vo4 cds4 vclamp rst_on rstb_on clamp chop_b chopb_b ibias4 pd pdb core
xbias4 vdd 0 pd pdb ibias4 ibuf4 bias
xbufload4 ibuf4 ibuf4 vdd vdd sg13_lv_pmos w=2u l=2u
vinj4 sense4 col4 dc 0 ac 0
iinj4 0 col4 dc 0 ac 0
cload4 vo4 0 2p
chold4 cds4 0 0.33p
rbleed4 cds4 vclamp 1e9
cwire4 col4 0 0.6p
cdac4 col4 0 0.15p
xoff4 col4 vd vdd 0 offgates
xpixgate4 col4 pix4 vdd 0 vdd 0 rowsel
rpix4 pix4 vd r={20e3*exp(-0.02*(temper-27))}
xblindgate4 col4 blind4 vdd 0 vdd 0 rowsel
rblind4 blind4 vb r={20e3*exp(-0.02*(temper-27))}

* start each bias core at its running point
.nodeset v(xbias1.nb)=0.3 v(xbias1.pb)=0.7 v(xbias2.nb)=0.3 v(xbias2.pb)=0.7 v(xbias3.nb)=0.3 v(xbias3.pb)=0.7 v(xbias4.nb)=0.3 v(xbias4.pb)=0.7

.control
* voltage injection
alter @vinj1[acmag] = 1
alter @vinj2[acmag] = 1
alter @vinj3[acmag] = 1
alter @vinj4[acmag] = 1
ac dec 40 10 1e10
let tv1 = -v(col1) / v(sense1)
let tv2 = -v(col2) / v(sense2)
let tv3 = -v(col3) / v(sense3)
let tv4 = -v(col4) / v(sense4)

* current injection
alter @vinj1[acmag] = 0
alter @vinj2[acmag] = 0
alter @vinj3[acmag] = 0
alter @vinj4[acmag] = 0
alter @iinj1[acmag] = 1
alter @iinj2[acmag] = 1
alter @iinj3[acmag] = 1
alter @iinj4[acmag] = 1
ac dec 40 10 1e10
let ti1 = (1 + i(vinj1)) / (-i(vinj1))
let ti2 = (1 + i(vinj2)) / (-i(vinj2))
let ti3 = (1 + i(vinj3)) / (-i(vinj3))
let ti4 = (1 + i(vinj4)) / (-i(vinj4))

* combine into the loop gain of each copy
let t1 = (ac1.tv1 * ti1 - 1) / (ac1.tv1 + ti1 + 2)
let t2 = (ac1.tv2 * ti2 - 1) / (ac1.tv2 + ti2 + 2)
let t3 = (ac1.tv3 * ti3 - 1) / (ac1.tv3 + ti3 + 2)
let t4 = (ac1.tv4 * ti4 - 1) / (ac1.tv4 + ti4 + 2)
let g1 = db(t1)
let g2 = db(t2)
let g3 = db(t3)
let g4 = db(t4)
let p1 = 180 / pi * cph(t1)
let p2 = 180 / pi * cph(t2)
let p3 = 180 / pi * cph(t3)
let p4 = 180 / pi * cph(t4)

* margins at the upper unity crossing
meas ac fc_int_a_hz when g1=0 fall=last
meas ac fc_int_b_hz when g2=0 fall=last
meas ac fc_rst_a_hz when g3=0 fall=last
meas ac fc_rst_b_hz when g4=0 fall=last
meas ac phase_int_a_deg find p1 when g1=0 fall=last
meas ac phase_int_b_deg find p2 when g2=0 fall=last
meas ac phase_rst_a_deg find p3 when g3=0 fall=last
meas ac phase_rst_b_deg find p4 when g4=0 fall=last
let pm_int_a_deg = 180 + phase_int_a_deg - 360 * floor((180 + phase_int_a_deg) / 360)
let pm_int_b_deg = 180 + phase_int_b_deg - 360 * floor((180 + phase_int_b_deg) / 360)
let pm_rst_a_deg = 180 + phase_rst_a_deg - 360 * floor((180 + phase_rst_a_deg) / 360)
let pm_rst_b_deg = 180 + phase_rst_b_deg - 360 * floor((180 + phase_rst_b_deg) / 360)
let pm_deg = min(min(pm_int_a_deg, pm_int_b_deg), min(pm_rst_a_deg, pm_rst_b_deg))
echo "pm_int_a_deg = $&pm_int_a_deg"
echo "pm_int_b_deg = $&pm_int_b_deg"
echo "pm_rst_a_deg = $&pm_rst_a_deg"
echo "pm_rst_b_deg = $&pm_rst_b_deg"
echo "pm_deg = $&pm_deg"
.endc
.end
