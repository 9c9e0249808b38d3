* ota loop gain, integrating and in reset, in both chop states

* Each loop is the drawn core with its own bias block, broken between col and
* sense, where the bench can reach it, and measured by voltage and current
* injection combined (Middlebrook), which is exact for any source and load.
* Their operating point starts from a transient that settles every copy from
* power-down, and op_error_mv is the largest difference between the two.

.include $ROOT/circuits/core.spice

* wake = 1 releases power-down at 1 us for the settling transient
.param wake=0
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd*wake} 1u {vdd*wake} 1.001u 0)
vpdb pdb 0 pwl(0 {vdd*(1-wake)} 1u {vdd*(1-wake)} 1.001u {vdd})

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
* at the column level and opens above a few hertz; the resistor beside it
* is open except in the settling transient
lholdinta vointa colinta 1e6
rdampinta vointa colinta 1e15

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
* at the column level and opens above a few hertz; the resistor beside it
* is open except in the settling transient
lholdintb vointb colintb 1e6
rdampintb vointb colintb 1e15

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

* operating point started from the settled transient
* The control block sets each of these to the end value of its node in the
* settling transient before the operating point is taken.
.param settled1=0 settled2=0 settled3=0 settled4=0 settled5=0 settled6=0 settled7=0 settled8=0
+ settled9=0 settled10=0 settled11=0 settled12=0 settled13=0 settled14=0 settled15=0 settled16=0
+ settled17=0 settled18=0 settled19=0 settled20=0 settled21=0 settled22=0 settled23=0 settled24=0
+ settled25=0 settled26=0 settled27=0 settled28=0 settled29=0 settled30=0 settled31=0 settled32=0
+ settled33=0 settled34=0 settled35=0 settled36=0 settled37=0 settled38=0 settled39=0 settled40=0
+ settled41=0 settled42=0 settled43=0 settled44=0 settled45=0 settled46=0 settled47=0 settled48=0
+ settled49=0 settled50=0 settled51=0 settled52=0 settled53=0 settled54=0 settled55=0 settled56=0
+ settled57=0 settled58=0 settled59=0 settled60=0 settled61=0 settled62=0 settled63=0 settled64=0
+ settled65=0 settled66=0 settled67=0 settled68=0 settled69=0 settled70=0 settled71=0 settled72=0
+ settled73=0 settled74=0 settled75=0 settled76=0 settled77=0 settled78=0 settled79=0 settled80=0
+ settled81=0 settled82=0 settled83=0 settled84=0 settled85=0 settled86=0 settled87=0 settled88=0
+ settled89=0 settled90=0 settled91=0 settled92=0 settled93=0 settled94=0 settled95=0 settled96=0
+ settled97=0 settled98=0 settled99=0 settled100=0 settled101=0 settled102=0 settled103=0 settled104=0
.nodeset v(xbiasinta.nb)={settled1} v(xbiasinta.pb)={settled2} v(xbiasinta.ns)={settled3} v(iotainta)={settled4}
+ v(colinta)={settled5} v(vointa)={settled6} v(cdsinta)={settled7} v(xcoreinta.xota.tail)={settled8}
+ v(xcoreinta.xota.fa)={settled9} v(xcoreinta.xota.fb)={settled10} v(xcoreinta.xota.ga)={settled11} v(xcoreinta.xota.gb)={settled12}
+ v(xcoreinta.xota.ca)={settled13} v(xcoreinta.xota.cb)={settled14} v(xcoreinta.xota.yg)={settled15} v(xcoreinta.xota.out1)={settled16}
+ v(xcoreinta.xota.la)={settled17} v(xcoreinta.xota.lb)={settled18} v(xcoreinta.xota.sa)={settled19} v(xcoreinta.xota.sb)={settled20}
+ v(xcoreinta.xota.vbn)={settled21} v(xcoreinta.xota.vbns)={settled22} v(xcoreinta.xota.vcn)={settled23} v(xcoreinta.xota.vrefn)={settled24}
+ v(xcoreinta.xota.vbo)={settled25} v(xcoreinta.xota.comp)={settled26} v(xbiasintb.nb)={settled27} v(xbiasintb.pb)={settled28}
+ v(xbiasintb.ns)={settled29} v(iotaintb)={settled30} v(colintb)={settled31} v(vointb)={settled32}
+ v(cdsintb)={settled33} v(xcoreintb.xota.tail)={settled34} v(xcoreintb.xota.fa)={settled35} v(xcoreintb.xota.fb)={settled36}
+ v(xcoreintb.xota.ga)={settled37} v(xcoreintb.xota.gb)={settled38} v(xcoreintb.xota.ca)={settled39} v(xcoreintb.xota.cb)={settled40}
+ v(xcoreintb.xota.yg)={settled41} v(xcoreintb.xota.out1)={settled42} v(xcoreintb.xota.la)={settled43} v(xcoreintb.xota.lb)={settled44}
+ v(xcoreintb.xota.sa)={settled45} v(xcoreintb.xota.sb)={settled46} v(xcoreintb.xota.vbn)={settled47} v(xcoreintb.xota.vbns)={settled48}
+ v(xcoreintb.xota.vcn)={settled49} v(xcoreintb.xota.vrefn)={settled50} v(xcoreintb.xota.vbo)={settled51} v(xcoreintb.xota.comp)={settled52}
+ v(xbiasrsta.nb)={settled53} v(xbiasrsta.pb)={settled54} v(xbiasrsta.ns)={settled55} v(iotarsta)={settled56}
+ v(colrsta)={settled57} v(vorsta)={settled58} v(cdsrsta)={settled59} v(xcorersta.xota.tail)={settled60}
+ v(xcorersta.xota.fa)={settled61} v(xcorersta.xota.fb)={settled62} v(xcorersta.xota.ga)={settled63} v(xcorersta.xota.gb)={settled64}
+ v(xcorersta.xota.ca)={settled65} v(xcorersta.xota.cb)={settled66} v(xcorersta.xota.yg)={settled67} v(xcorersta.xota.out1)={settled68}
+ v(xcorersta.xota.la)={settled69} v(xcorersta.xota.lb)={settled70} v(xcorersta.xota.sa)={settled71} v(xcorersta.xota.sb)={settled72}
+ v(xcorersta.xota.vbn)={settled73} v(xcorersta.xota.vbns)={settled74} v(xcorersta.xota.vcn)={settled75} v(xcorersta.xota.vrefn)={settled76}
+ v(xcorersta.xota.vbo)={settled77} v(xcorersta.xota.comp)={settled78} v(xbiasrstb.nb)={settled79} v(xbiasrstb.pb)={settled80}
+ v(xbiasrstb.ns)={settled81} v(iotarstb)={settled82} v(colrstb)={settled83} v(vorstb)={settled84}
+ v(cdsrstb)={settled85} v(xcorerstb.xota.tail)={settled86} v(xcorerstb.xota.fa)={settled87} v(xcorerstb.xota.fb)={settled88}
+ v(xcorerstb.xota.ga)={settled89} v(xcorerstb.xota.gb)={settled90} v(xcorerstb.xota.ca)={settled91} v(xcorerstb.xota.cb)={settled92}
+ v(xcorerstb.xota.yg)={settled93} v(xcorerstb.xota.out1)={settled94} v(xcorerstb.xota.la)={settled95} v(xcorerstb.xota.lb)={settled96}
+ v(xcorerstb.xota.sa)={settled97} v(xcorerstb.xota.sb)={settled98} v(xcorerstb.xota.vbn)={settled99} v(xcorerstb.xota.vbns)={settled100}
+ v(xcorerstb.xota.vcn)={settled101} v(xcorerstb.xota.vrefn)={settled102} v(xcorerstb.xota.vbo)={settled103} v(xcorerstb.xota.comp)={settled104}

.control
* settle each copy from power-down
* The transient starts from zero (uic) and wakes at 1 us. Each hold inductor
* is cut to 10 mH with 30 kOhm across it, which leaves the dc solution as it
* is, since no dc current flows in the resistor, and damps the ring of the
* inductor against Cint, which would otherwise last for seconds.
alterparam wake = 1
reset
alter lholdinta = 10m
alter lholdintb = 10m
alter rdampinta = 30k
alter rdampintb = 30k
tran 10n 10u 6u uic

* bias, ota and col nodes of every copy, in the order of the settled values
set probed = ( xbiasinta.nb xbiasinta.pb xbiasinta.ns iotainta colinta vointa cdsinta )
set probed = ( $probed xcoreinta.xota.tail xcoreinta.xota.fa xcoreinta.xota.fb xcoreinta.xota.ga xcoreinta.xota.gb xcoreinta.xota.ca xcoreinta.xota.cb xcoreinta.xota.yg xcoreinta.xota.out1 xcoreinta.xota.la )
set probed = ( $probed xcoreinta.xota.lb xcoreinta.xota.sa xcoreinta.xota.sb xcoreinta.xota.vbn xcoreinta.xota.vbns xcoreinta.xota.vcn xcoreinta.xota.vrefn xcoreinta.xota.vbo xcoreinta.xota.comp )
set probed = ( $probed xbiasintb.nb xbiasintb.pb xbiasintb.ns iotaintb colintb vointb cdsintb )
set probed = ( $probed xcoreintb.xota.tail xcoreintb.xota.fa xcoreintb.xota.fb xcoreintb.xota.ga xcoreintb.xota.gb xcoreintb.xota.ca xcoreintb.xota.cb xcoreintb.xota.yg xcoreintb.xota.out1 xcoreintb.xota.la )
set probed = ( $probed xcoreintb.xota.lb xcoreintb.xota.sa xcoreintb.xota.sb xcoreintb.xota.vbn xcoreintb.xota.vbns xcoreintb.xota.vcn xcoreintb.xota.vrefn xcoreintb.xota.vbo xcoreintb.xota.comp )
set probed = ( $probed xbiasrsta.nb xbiasrsta.pb xbiasrsta.ns iotarsta colrsta vorsta cdsrsta )
set probed = ( $probed xcorersta.xota.tail xcorersta.xota.fa xcorersta.xota.fb xcorersta.xota.ga xcorersta.xota.gb xcorersta.xota.ca xcorersta.xota.cb xcorersta.xota.yg xcorersta.xota.out1 xcorersta.xota.la )
set probed = ( $probed xcorersta.xota.lb xcorersta.xota.sa xcorersta.xota.sb xcorersta.xota.vbn xcorersta.xota.vbns xcorersta.xota.vcn xcorersta.xota.vrefn xcorersta.xota.vbo xcorersta.xota.comp )
set probed = ( $probed xbiasrstb.nb xbiasrstb.pb xbiasrstb.ns iotarstb colrstb vorstb cdsrstb )
set probed = ( $probed xcorerstb.xota.tail xcorerstb.xota.fa xcorerstb.xota.fb xcorerstb.xota.ga xcorerstb.xota.gb xcorerstb.xota.ca xcorerstb.xota.cb xcorerstb.xota.yg xcorerstb.xota.out1 xcorerstb.xota.la )
set probed = ( $probed xcorerstb.xota.lb xcorerstb.xota.sa xcorerstb.xota.sb xcorerstb.xota.vbn xcorerstb.xota.vbns xcorerstb.xota.vcn xcorerstb.xota.vrefn xcorerstb.xota.vbo xcorerstb.xota.comp )

* take the end value of each node as its starting value
let total = 0
foreach node $probed
  let total = total + 1
end
let final = vector(total)
let count = 0
let drift = 0
foreach node $probed
  let trace = v($node)
  let value = trace[length(trace) - 1]
  let final[count] = value
  let drift = max(drift, abs(value - trace[0]))
  let count = count + 1
  alterparam settled$&count = $&value
end
let settle_mv = 1e3 * drift
echo "settle_mv = $&settle_mv"
alterparam wake = 0
reset
op

* largest difference of the operating point from the settled transient
let count = 0
let worst = 0
foreach node $probed
  let worst = max(worst, abs(v($node) - tran1.final[count]))
  let count = count + 1
end
let op_error_mv = 1e3 * worst
echo "op_error_mv = $&op_error_mv"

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
