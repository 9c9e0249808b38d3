* column operating points for the real-number model

* supplies and bench references through 50 Ohm, as in the read fixture
vdd vdd 0 {vdd}
vvd vd_src 0 0.75
rvd vd_src vd 50
vvb vb_src 0 0.15
rvb vb_src vb 50
vvref vref_src 0 0.45
rvref vref_src vref 50
vvclamp vclamp_src 0 0.33
rvclamp vclamp_src vclamp 50

* pixel and blind at the substrate temperature, each behind an ammeter
* The model heats the pixel itself, so no thermal node here.
vpixel_meter vd pixel_top 0
bpixel pixel_top pix i = v(pixel_top, pix) * v(conductance) * exp(0.02 * (temper - 27)) / 20e3
xrow col pix sel_gate selb_gate vdd 0 rowsel
vblind_meter blind blind_top 0
bblind blind_top vb i = v(blind_top, vb) * v(conductance) * exp(0.02 * (temper - 27)) / 20e3
* conductance scale of both, 1 but for the transfer at half conductance
vconductance conductance 0 1

* unselected rows of the array behind an ammeter
voff_meter col col_off 0
xoff col_off off vss_gate vdd_gate vdd 0 rowsel m=31
vgate_off vss_gate 0 0
vgate_offb vdd_gate vdd 0
roff vd off 645
ccol col 0 0.6p

* column with its loads
xcolumn vdd 0 col blind vref vclamp out code6 code5 code4 code3 code2 code1 code0
+ pd_in rst_in clamp_in sel_in chop_in sel_gate selb_gate column
cvo xcolumn.vo 0 2p
cout out 0 5p
rout out vclamp_src 10meg

* control and code pins held at their levels
vpd_in pd_in 0 0
vrst_in rst_in 0 0
vclamp_in clamp_in 0 {vdd}
vsel_in sel_in 0 {vdd}
vchop_in chop_in 0 0
vcode6 code6 0 0
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* Cint has no dc path, so col follows vo less a shift through an inductor
* that opens above a fraction of a hertz; its ammeter reads what col takes
vshift shift 0 dc 0 ac 0
eservo servo 0 xcolumn.vo shift 1
lservo servo servo_meter 1e6
vservo_meter servo_meter col 0
iinject 0 col dc 0 ac 0

* vo can be forced at its level, so that the servo drives col alone
rforce xcolumn.vo vo_force 1e12
vforce vo_force 0 0.45

* cds held at a level through an inductor while the clamp is open
vcds_level cds_level 0 0.33
lcds cds_level cds_meter 1e6
vcds_meter cds_meter xcolumn.cds 0

* start the bias core at its running point
.nodeset v(xcolumn.xbias.nb)=0.3 v(xcolumn.xbias.pb)=0.7

.options reltol=1e-5 vntol=1e-9 abstol=1e-14

.control
let supply = 0
op
let supply = v(vdd)
setplot const
let level_high = op1.supply
destroy all

* input error over vo in each chop state, swept so that each point starts from the last
foreach state 0 1
  let chop_level = level_high * $state
  alter vchop_in dc = $&chop_level
  foreach limit -0.2 0.2
    let step = $limit / 4
    dc vshift 0 $limit $&step
    let error = v(col) - v(vref)
    let vo = v(xcolumn.vo)
    let into = -i(vservo_meter)
    let count = length(vo)
    let index = ($limit gt 0)
    while index < count
      let point_vo = vo[index]
      let point_error = error[index]
      let point_into = into[index]
      echo "model: curve state $state vo $&point_vo error $&point_error into $&point_into"
      let index = index + 1
    end
    destroy all
  end
end
alter vchop_in dc = 0

* integrator transfer at 100 kHz, at the bolometers' conductance and at half of it
alter @iinject[acmag] = 1
foreach scale 1 0.5
  alter vconductance dc = $scale
  op
  destroy all
  ac lin 1 1e5 1e5
  let admittance = -1 / v(xcolumn.vo)
  let farad = imag(admittance) / (2 * pi * 1e5)
  let loss = real(admittance)
  echo "model: transfer scale $scale farad $&farad loss $&loss"
  destroy all
end
alter vconductance dc = 1
alter @iinject[acmag] = 0

* branch currents and the dac at each code, at mid swing
foreach code $CODES
  let magnitude = abs($code)
  let sign_level = level_high * ($code lt 0)
  alter vcode6 dc = $&sign_level
  let bit = level_high * (magnitude % 2)
  alter vcode0 dc = $&bit
  let bit = level_high * (floor(magnitude / 2) % 2)
  alter vcode1 dc = $&bit
  let bit = level_high * (floor(magnitude / 4) % 2)
  alter vcode2 dc = $&bit
  let bit = level_high * (floor(magnitude / 8) % 2)
  alter vcode3 dc = $&bit
  let bit = level_high * (floor(magnitude / 16) % 2)
  alter vcode4 dc = $&bit
  let bit = level_high * (floor(magnitude / 32) % 2)
  alter vcode5 dc = $&bit
  op
  let error = v(col) - v(vref)
  let into = -i(vservo_meter)
  let pixel = i(vpixel_meter)
  let blind = i(vblind_meter)
  let off = -i(voff_meter)
  let pixel_volts = v(pixel_top) - v(pix)
  let blind_volts = v(blind_top) - v(vb)
  let pixel_drop = v(vd_src) - v(col)
  let blind_drop = v(col) - v(vb_src)
  echo "model: dac code $code error $&error into $&into pixel $&pixel blind $&blind off $&off"
  echo "model: bias code $code pixel_volts $&pixel_volts blind_volts $&blind_volts pixel_drop $&pixel_drop blind_drop $&blind_drop"
  destroy all
end
alter vcode6 dc = 0
alter vcode5 dc = 0
alter vcode4 dc = 0
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0

* cds divider at vclamp with the clamp open
alter vclamp_in dc = 0
alter @iinject[acmag] = 1
alter vcds_level dc = 0.33
op
let cds = v(xcolumn.cds) - v(vclamp)
set level_text = "$&cds"
destroy all
ac lin 1 1e5 1e5
let ratio = real(v(xcolumn.cds) / v(xcolumn.vo))
echo "model: divider level $level_text ratio $&ratio"
destroy all

* buffer and leakage over cds levels, swept so that each level starts from the
* last, since an op of its own failed at 0.45 V at ss_cold
dc vcds_level 0.13 0.53 0.01
let cds = v(xcolumn.cds) - v(vclamp)
let output = v(out) - v(vclamp)
let leak = i(vcds_meter)
let count = length(cds)
let index = 0
while index < count
  let point_cds = cds[index]
  let point_output = output[index]
  let point_leak = leak[index]
  echo "model: cds level $&point_cds output $&point_output leak $&point_leak"
  let index = index + 4
end
destroy all

* col's own capacitance and conductance, the bolometers off and vo forced at
* its level: the conductance at 10 Hz, the capacitance at 100 kHz, Cint included
alter vclamp_in dc = $&level_high
alter vcds_level dc = 0.33
alter @iinject[acmag] = 0
alter vconductance dc = 0
op
let vo_level = v(xcolumn.vo)
alter vforce dc = $&vo_level
destroy all
alter rforce = 1e-3
alter lservo = 1e-6
alter @vshift[acmag] = 1
ac lin 1 10 10
let admittance = i(vservo_meter) / v(col)
let siemens = real(admittance)
echo "model: col_low siemens $&siemens"
destroy all
ac lin 1 1e5 1e5
let admittance = i(vservo_meter) / v(col)
let farad = imag(admittance) / (2 * pi * 1e5)
let loss = real(admittance)
echo "model: col_high farad $&farad siemens $&loss"
destroy all
.endc
.end
