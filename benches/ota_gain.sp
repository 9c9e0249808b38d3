* ota dc gain over the output swing

xota vdd 0 inp inn out ibias pd pdb ota
vdd vdd 0 {vdd}
ibias ibias 0 4e-6
vpd pd 0 0
vpdb pdb 0 {vdd}

* inputs at the column level
vinp inp 0 0.45

* column load with the clamp capacitor and hold
cload out 0 2p
xclamp out cds cap_cmim w=25.8u l=25.8u
chold cds 0 0.33p
* bleed holds cds at dc
rbleed cds 0 1e9

* dc servo: inn = out - (vset - 0.45), open above a fraction of a hertz
vset set 0 0
efb fb 0 out set 1
lfb fb inn 1e6
cin inn drive 1
vdrive drive 0 dc 0 ac 1

.control
let points = vector(8)
let points[0] = 0.2
let points[1] = 0.25
let points[2] = 0.3
let points[3] = 0.4
let points[4] = 0.5
let points[5] = 0.6
let points[6] = 0.65
let points[7] = 0.7
let gains = vector(8)
let k = 0

* sweep the output level, gain from the input error at 10 Hz
while k < 8
  let shift = points[k] - 0.45
  alter vset dc = shift
  ac lin 1 10 10
  let a = mag(v(out)) / mag(v(inn))
  let level = points[k]
  let gains[k] = a
  echo "vo $&level V: gain $&a"
  let k = k + 1
end

* judge 0.25 to 0.65 V, report 0.2 to 0.7 V
let inner = gains[1,6]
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

* offset and current at mid swing
alter vset dc = 0
dc vinp 0.45 0.45 0.01
let vos = (v(inn) - v(inp)) * 1000
let ivdd = -i(vdd) * 1e6
echo "vos_sys_mv = $&vos"
echo "supply_ua = $&ivdd"

* gm1/Cm from the slope above the first pole
ac lin 1 1e6 1e6
let w1 = 2 * pi * 1e6 * mag(v(out)) / mag(v(inn))
let wu_rad = w1
echo "wu_rad = $&wu_rad"

* power-down current; the bias block's sink is off in power-down too
alter ibias dc = 0
alter vpd dc = {vdd}
alter vpdb dc = 0
dc vinp 0.45 0.451 0.001
let ipd = -i(vdd)[0] * 1e9
echo "pd_na = $&ipd"
.endc
.end
