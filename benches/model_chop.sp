* chopped integration of the column for the real-number model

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

* pixel and blind at the substrate temperature
bpixel vd pix i = v(vd, pix) * exp(0.02 * (temper - 27)) / 20e3
xrow col pix sel_gate selb_gate vdd 0 rowsel
bblind blind vb i = v(blind, vb) * exp(0.02 * (temper - 27)) / 20e3

* unselected rows of the array
xoff col off vss_gate vdd_gate vdd 0 rowsel m=31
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

* controls: reset released at 100 ns, then 40 cycles of 100 ns in state A alone,
* or chopped A B B A as the sequencer runs them, with 20 toggles and a last
* whole A cycle, and the clamp opened at their end
vpd_in pd_in 0 0
vrst_in rst_in 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vclamp_in clamp_in 0 pwl(0 {vdd} 4100n {vdd} 4101n 0)
vsel_in sel_in 0 {vdd}
vchop_in chop_in 0 pulse(0 {vdd} 200n 1n 1n 199n 400n 10)
vcode6 code6 0 0
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
* signal current into col, set for each run below
iinject 0 col dc 0

* start the bias core at its running point
.nodeset v(xcolumn.xbias.nb)=0.3 v(xcolumn.xbias.pb)=0.7

* The charge of a toggle is still 30 % off at reltol 1e-4 and moves by about
* 1 % from 1e-5 to 5e-6, so the deck runs at 1e-5.
.options method=gear reltol=1e-5

.control
let supply = 0
op
let supply = v(vdd)
setplot const
let level_high = op1.supply
let level_half = level_high / 2
destroy all
save xcolumn.vo rst_in clamp_in

* vo from 50 ns after the reset opens to 5 ns before the clamp opens, at the
* kept code and a signal current either way, in state A alone and then chopped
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
  foreach toggles 0 20
    let chop_level = level_high * ($toggles gt 0)
    alter @vchop_in[pulse] = [ 0 $&chop_level 200n 1n 1n 199n 400n 10 ]
    foreach inject 75e-9 -75e-9
      alter iinject dc = $inject
      tran 1n 4.12u 0 4n
      meas tran reset_open when v(rst_in)=$&level_half fall=1
      meas tran clamp_open when v(clamp_in)=$&level_half fall=1
      let start_at = reset_open + 49.5n
      let end_at = clamp_open - 5.5n
      meas tran vo_start find v(xcolumn.vo) at=$&start_at
      meas tran vo_end find v(xcolumn.vo) at=$&end_at
      let step = vo_end - vo_start
      let span = end_at - start_at
      echo "model: chop code $code toggles $toggles inject $inject span $&span step $&step"
      destroy all
    end
  end
end
.endc
.end
