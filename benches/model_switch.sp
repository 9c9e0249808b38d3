* switch charges and reset path of the column for the real-number model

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
bpixel pixel_top pix i = v(pixel_top, pix) * exp(0.02 * (temper - 27)) / 20e3
xrow col pix sel_gate selb_gate vdd 0 rowsel
vblind_meter blind blind_top 0
bblind blind_top vb i = v(blind_top, vb) * exp(0.02 * (temper - 27)) / 20e3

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

* controls: reset, integrate in chop state a alone, then two chop groups, clamp opening, reset
vpd_in pd_in 0 0
vrst_in rst_in 0 pwl(0 {vdd} 100n {vdd} 101n 0 1400n 0 1401n {vdd})
vclamp_in clamp_in 0 pwl(0 {vdd} 1300n {vdd} 1301n 0)
vsel_in sel_in 0 {vdd}
vchop_in chop_in 0 pwl(0 0 600n 0 601n {vdd} 800n {vdd} 801n 0 1000n 0 1001n {vdd} 1200n {vdd} 1201n 0)
vcode6 code6 0 0
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
iinject 0 col dc 0 ac 0

* start the bias core at its running point
.nodeset v(xcolumn.xbias.nb)=0.3 v(xcolumn.xbias.pb)=0.7

.options method=gear reltol=1e-5 vntol=1e-9 abstol=1e-14

.control
let supply = 0
op
let supply = v(vdd)
setplot const
let level_high = op1.supply
destroy all

* reset path at 10 Hz, the bolometers on
alter @iinject[acmag] = 1
ac lin 1 10 10
let ohm = -real(v(xcolumn.vo))
echo "model: reset ohm $&ohm"
destroy all
alter @iinject[acmag] = 0

* switch charges; the stretch in state a alone gives the drift that the
* column's own current adds, which the groups' steps then lose
save xcolumn.vo xcolumn.cds out vclamp
* the transient keeps the op's reltol but looser vntol and abstol, since the
* op's stall the kit's devices
option reltol=1e-5 vntol=1e-6 abstol=1e-12
tran 0.5n 2.2u 0 1n
meas tran vo_reset find v(xcolumn.vo) at=95n
meas tran vo_open find v(xcolumn.vo) at=150n
meas tran vo_still find v(xcolumn.vo) at=590n
meas tran vo_group find v(xcolumn.vo) at=890n
meas tran vo_end find v(xcolumn.vo) at=1290n
meas tran vo_held find v(xcolumn.vo) at=1390n
meas tran cds_before find v(xcolumn.cds) at=1290n
meas tran cds_held find v(xcolumn.cds) at=1390n
meas tran vo_final find v(xcolumn.vo) at=2190n
meas tran cds_final find v(xcolumn.cds) at=2190n
meas tran out_final find v(out) at=2190n
meas tran vclamp_final find v(vclamp) at=2190n
let reset_step = vo_open - vo_reset
let still_step = vo_still - vo_open
let first_group = vo_group - vo_still
let second_group = vo_end - vo_group
let clamp_step = cds_held - cds_before
let clamp_vo = vo_held - vo_end
let final_cds = cds_final - vclamp_final
let final_out = out_final - vclamp_final
let final_vo = vo_final - vo_end
echo "model: switch reset_step $&reset_step still_step $&still_step first_group $&first_group second_group $&second_group"
echo "model: clamp step $&clamp_step vo_step $&clamp_vo vo_return $&final_vo cds $&final_cds out $&final_out"
.endc
.end
