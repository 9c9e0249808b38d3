* ota dc gain over the output swing, in both chop states

xota vdd 0 inp inn out iota pd pdb chop chopb ota
vdd vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vchop chop 0 0
vchopb chopb 0 {vdd}

* bias block, so the ota runs at each corner's own current
xbias vdd 0 pd pdb iota ibuf bias
xbuf ibuf ibuf vdd vdd sg13_lv_pmos w=2u l=2u
* start the bias core at its running point
.nodeset v(xbias.nb)=0.3 v(xbias.pb)=0.7

* inputs at the column level
vinp inp 0 0.45

* column load with the clamp capacitor held at vclamp
cload out 0 2p
xclamp out cds cap_cmim w=25.8u l=25.8u
vcds cds 0 0.33

* dc servo: inn = out - (vset - 0.45), open above a fraction of a hertz
vset set 0 0
efb fb 0 out set 1
lfb fb inn 1e6
cin inn drive 1
vdrive drive 0 dc 0 ac 1

.control
* supply level for the chop and power-down sources
op
let level = v(vdd)
setplot const
let supply = op1.level
destroy all

let points = vector(8)
let points[0] = 0.2
let points[1] = 0.25
let points[2] = 0.3
let points[3] = 0.4
let points[4] = 0.5
let points[5] = 0.6
let points[6] = 0.65
let points[7] = 0.7
let gains = vector(16)

* sweep the output level in each chop state, gain from the input error at 10 Hz
let state = 0
while state < 2
  let chop_level = supply * state
  let chopb_level = supply * (1 - state)
  alter vchop dc = $&chop_level
  alter vchopb dc = $&chopb_level
  let k = 0
  while k < 8
    let shift = points[k] - 0.45
    alter vset dc = $&shift
    ac lin 1 10 10
    let a = mag(v(out)) / mag(v(inn))
    let level = points[k]
    let index = 8 * state + k
    let gains[index] = a
    echo "chop $&state vo $&level V: gain $&a"
    let k = k + 1
  end
  let state = state + 1
end

* judge 0.25 to 0.65 V, report 0.2 to 0.7 V
let inner = vector(12)
let k = 0
while k < 6
  let inner[k] = gains[k + 1]
  let inner[k + 6] = gains[k + 9]
  let k = k + 1
end
let gmin = vecmin(inner)
let gmax = vecmax(inner)
let gain_min_db = 20 * log10(gmin)
let gain_ratio = gmax / gmin
echo "gain_min_db = $&gain_min_db"
echo "gain_ratio = $&gain_ratio"
let gmin = vecmin(gains)
let gmax = vecmax(gains)
let gain_min_wide_db = 20 * log10(gmin)
let gain_ratio_wide = gmax / gmin
echo "gain_min_wide_db = $&gain_min_wide_db"
echo "gain_ratio_wide = $&gain_ratio_wide"

* offset and current at mid swing, in each chop state
alter vset dc = 0
alter vchop dc = 0
alter vchopb dc = $&supply
op
let offset = (v(inn) - v(inp)) * 1000
let current = -i(vdd) * 1e6
set vos_a = "$&offset"
set ivdd = "$&current"
alter vchop dc = $&supply
alter vchopb dc = 0
op
let offset = (v(inn) - v(inp)) * 1000
* the part common to both states stays after chopping, the rest alternates
let vos_sys_mv = ($vos_a + offset) / 2
let vos_chopped_mv = ($vos_a - offset) / 2
echo "vos_a_mv = $vos_a"
echo "vos_b_mv = $&offset"
echo "vos_sys_mv = $&vos_sys_mv"
echo "vos_chopped_mv = $&vos_chopped_mv"
echo "supply_ua = $ivdd"

* gm1/Cc from the slope above the first pole
alter vchop dc = 0
alter vchopb dc = $&supply
ac lin 1 1e6 1e6
let w1 = 2 * pi * 1e6 * mag(v(out)) / mag(v(inn))
let wu_rad = w1
echo "wu_rad = $&wu_rad"

* power-down current with the bias block down too
alter vpd dc = $&supply
alter vpdb dc = 0
op
let ipd = -i(vdd) * 1e9
echo "pd_na = $&ipd"
.endc
.end
