* ota loop gain, integrating and in reset, in both chop states

* Each loop is the drawn core with its own bias block, broken between col and
* sense, where the bench can reach it, and measured by voltage and current
* injection combined (Middlebrook), which is exact for any source and load.

.include $ROOT/circuits/core.spice

vdd vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

* bench sources behind 50 Ohm
vrefsrc vrefs 0 0.45
rvref vrefs vref 50
vdsrc vds 0 0.75
rvd vds vd 50
vbsrc vbs 0 0.15
rvb vbs vb 50
vclsrc vclamps 0 0.33
rvclamp vclamps vclamp 50

* switch levels
vhigh high 0 {vdd}
vlow low 0 0

* unselected row gates of the array on col
.subckt offgates col vd vdd vss
xoff0 col vd vss vdd vdd vss rowsel
xoff1 col vd vss vdd vdd vss rowsel
xoff2 col vd vss vdd vdd vss rowsel
xoff3 col vd vss vdd vdd vss rowsel
xoff4 col vd vss vdd vdd vss rowsel
xoff5 col vd vss vdd vdd vss rowsel
xoff6 col vd vss vdd vdd vss rowsel
xoff7 col vd vss vdd vdd vss rowsel
xoff8 col vd vss vdd vdd vss rowsel
xoff9 col vd vss vdd vdd vss rowsel
xoff10 col vd vss vdd vdd vss rowsel
xoff11 col vd vss vdd vdd vss rowsel
xoff12 col vd vss vdd vdd vss rowsel
xoff13 col vd vss vdd vdd vss rowsel
xoff14 col vd vss vdd vdd vss rowsel
xoff15 col vd vss vdd vdd vss rowsel
xoff16 col vd vss vdd vdd vss rowsel
xoff17 col vd vss vdd vdd vss rowsel
xoff18 col vd vss vdd vdd vss rowsel
xoff19 col vd vss vdd vdd vss rowsel
xoff20 col vd vss vdd vdd vss rowsel
xoff21 col vd vss vdd vdd vss rowsel
xoff22 col vd vss vdd vdd vss rowsel
xoff23 col vd vss vdd vdd vss rowsel
xoff24 col vd vss vdd vdd vss rowsel
xoff25 col vd vss vdd vdd vss rowsel
xoff26 col vd vss vdd vdd vss rowsel
xoff27 col vd vss vdd vdd vss rowsel
xoff28 col vd vss vdd vdd vss rowsel
xoff29 col vd vss vdd vdd vss rowsel
xoff30 col vd vss vdd vdd vss rowsel
.ends offgates

* chopper gates through the column's drivers, one pair a state
xdrivea vdd 0 high low high high low pda pdba rsta rstba clampa sela selba chopa chopba drivers
xdriveb vdd 0 high low high high high pdb_ pdbb rstb_ rstbb clampb selb_ selbb chopb chopbb drivers

* integrating, chop state a
xbiasinta vdd 0 pd pdb iotainta ibufinta bias
xbufinta ibufinta ibufinta vdd vdd sg13_lv_pmos w=2u l=2u
xcoreinta vdd 0 colinta senseinta vref vointa cdsinta vclamp low high high chopa chopba iotainta pd pdb core
vinjinta senseinta colinta dc 0 ac 0
iinjinta 0 colinta dc 0 ac 0
cloadinta vointa 0 2p
choldinta cdsinta 0 0.33p
cwireinta colinta 0 0.6p
cdacinta colinta 0 0.15p
xoffinta colinta vd vdd 0 offgates
xselinta colinta pixinta high low vdd 0 rowsel
rpixinta pixinta vd r={20e3*exp(-0.02*(temper-27))}
xblindinta colinta blindinta high low vdd 0 rowsel
rblindinta blindinta vb r={20e3*exp(-0.02*(temper-27))}
* the integrator has no dc feedback of its own, so this inductor holds vo
* at the column level and opens above a few hertz
lholdinta vointa colinta 1e6

* integrating, chop state b
xbiasintb vdd 0 pd pdb iotaintb ibufintb bias
xbufintb ibufintb ibufintb vdd vdd sg13_lv_pmos w=2u l=2u
xcoreintb vdd 0 colintb senseintb vref vointb cdsintb vclamp low high high chopb chopbb iotaintb pd pdb core
vinjintb senseintb colintb dc 0 ac 0
iinjintb 0 colintb dc 0 ac 0
cloadintb vointb 0 2p
choldintb cdsintb 0 0.33p
cwireintb colintb 0 0.6p
cdacintb colintb 0 0.15p
xoffintb colintb vd vdd 0 offgates
xselintb colintb pixintb high low vdd 0 rowsel
rpixintb pixintb vd r={20e3*exp(-0.02*(temper-27))}
xblindintb colintb blindintb high low vdd 0 rowsel
rblindintb blindintb vb r={20e3*exp(-0.02*(temper-27))}
* the integrator has no dc feedback of its own, so this inductor holds vo
* at the column level and opens above a few hertz
lholdintb vointb colintb 1e6

* in reset, chop state a
xbiasrsta vdd 0 pd pdb iotarsta ibufrsta bias
xbufrsta ibufrsta ibufrsta vdd vdd sg13_lv_pmos w=2u l=2u
xcorersta vdd 0 colrsta sensersta vref vorsta cdsrsta vclamp high low high chopa chopba iotarsta pd pdb core
vinjrsta sensersta colrsta dc 0 ac 0
iinjrsta 0 colrsta dc 0 ac 0
cloadrsta vorsta 0 2p
choldrsta cdsrsta 0 0.33p
cwirersta colrsta 0 0.6p
cdacrsta colrsta 0 0.15p
xoffrsta colrsta vd vdd 0 offgates
xselrsta colrsta pixrsta high low vdd 0 rowsel
rpixrsta pixrsta vd r={20e3*exp(-0.02*(temper-27))}
xblindrsta colrsta blindrsta high low vdd 0 rowsel
rblindrsta blindrsta vb r={20e3*exp(-0.02*(temper-27))}

* in reset, chop state b
xbiasrstb vdd 0 pd pdb iotarstb ibufrstb bias
xbufrstb ibufrstb ibufrstb vdd vdd sg13_lv_pmos w=2u l=2u
xcorerstb vdd 0 colrstb senserstb vref vorstb cdsrstb vclamp high low high chopb chopbb iotarstb pd pdb core
vinjrstb senserstb colrstb dc 0 ac 0
iinjrstb 0 colrstb dc 0 ac 0
cloadrstb vorstb 0 2p
choldrstb cdsrstb 0 0.33p
cwirerstb colrstb 0 0.6p
cdacrstb colrstb 0 0.15p
xoffrstb colrstb vd vdd 0 offgates
xselrstb colrstb pixrstb high low vdd 0 rowsel
rpixrstb pixrstb vd r={20e3*exp(-0.02*(temper-27))}
xblindrstb colrstb blindrstb high low vdd 0 rowsel
rblindrstb blindrstb vb r={20e3*exp(-0.02*(temper-27))}

* start each bias core at its running point
.nodeset v(xbiasinta.nb)=0.3 v(xbiasinta.pb)=0.7 v(xbiasintb.nb)=0.3 v(xbiasintb.pb)=0.7 v(xbiasrsta.nb)=0.3 v(xbiasrsta.pb)=0.7 v(xbiasrstb.nb)=0.3 v(xbiasrstb.pb)=0.7

.control
* voltage injection
alter @vinjinta[acmag] = 1
alter @vinjintb[acmag] = 1
alter @vinjrsta[acmag] = 1
alter @vinjrstb[acmag] = 1
ac dec 40 10 1e10
let tvinta = -v(colinta) / v(senseinta)
let tvintb = -v(colintb) / v(senseintb)
let tvrsta = -v(colrsta) / v(sensersta)
let tvrstb = -v(colrstb) / v(senserstb)

* current injection
alter @vinjinta[acmag] = 0
alter @vinjintb[acmag] = 0
alter @vinjrsta[acmag] = 0
alter @vinjrstb[acmag] = 0
alter @iinjinta[acmag] = 1
alter @iinjintb[acmag] = 1
alter @iinjrsta[acmag] = 1
alter @iinjrstb[acmag] = 1
ac dec 40 10 1e10
let tiinta = (1 + i(vinjinta)) / (-i(vinjinta))
let tiintb = (1 + i(vinjintb)) / (-i(vinjintb))
let tirsta = (1 + i(vinjrsta)) / (-i(vinjrsta))
let tirstb = (1 + i(vinjrstb)) / (-i(vinjrstb))

* combine and find the upper unity crossing of each loop
let tinta = (ac1.tvinta * tiinta - 1) / (ac1.tvinta + tiinta + 2)
let ginta = db(tinta)
let pinta = 180 / pi * cph(tinta)
meas ac cross_inta when ginta=0 fall=last
meas ac phase_inta find pinta when ginta=0 fall=last
let pm_inta_deg = 180 + phase_inta - 360 * floor((180 + phase_inta) / 360)
let tintb = (ac1.tvintb * tiintb - 1) / (ac1.tvintb + tiintb + 2)
let gintb = db(tintb)
let pintb = 180 / pi * cph(tintb)
meas ac cross_intb when gintb=0 fall=last
meas ac phase_intb find pintb when gintb=0 fall=last
let pm_intb_deg = 180 + phase_intb - 360 * floor((180 + phase_intb) / 360)
let trsta = (ac1.tvrsta * tirsta - 1) / (ac1.tvrsta + tirsta + 2)
let grsta = db(trsta)
let prsta = 180 / pi * cph(trsta)
meas ac cross_rsta when grsta=0 fall=last
meas ac phase_rsta find prsta when grsta=0 fall=last
let pm_rsta_deg = 180 + phase_rsta - 360 * floor((180 + phase_rsta) / 360)
let trstb = (ac1.tvrstb * tirstb - 1) / (ac1.tvrstb + tirstb + 2)
let grstb = db(trstb)
let prstb = 180 / pi * cph(trstb)
meas ac cross_rstb when grstb=0 fall=last
meas ac phase_rstb find prstb when grstb=0 fall=last
let pm_rstb_deg = 180 + phase_rstb - 360 * floor((180 + phase_rstb) / 360)
meas ac cross_low when ginta=0 rise=1

* smallest of the four margins
let pm_deg = pm_inta_deg
if pm_intb_deg < pm_deg
  let pm_deg = pm_intb_deg
end
if pm_rsta_deg < pm_deg
  let pm_deg = pm_rsta_deg
end
if pm_rstb_deg < pm_deg
  let pm_deg = pm_rstb_deg
end
echo "fc_inta_hz = $&cross_inta"
echo "fc_intb_hz = $&cross_intb"
echo "fc_rsta_hz = $&cross_rsta"
echo "fc_rstb_hz = $&cross_rstb"
echo "pm_inta_deg = $&pm_inta_deg"
echo "pm_intb_deg = $&pm_intb_deg"
echo "pm_rsta_deg = $&pm_rsta_deg"
echo "pm_rstb_deg = $&pm_rstb_deg"
echo "flow_int_hz = $&cross_low"
echo "pm_deg = $&pm_deg"

* write the four loop gains for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop_gain ginta pinta gintb pintb grsta prsta grstb prstb
.endc
.end
