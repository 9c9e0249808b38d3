* buffer loop gain at unity into 5 pF

* The buffer is its own unity-gain loop, so the loop gain is taken from the
* closed-loop response H of the cell as L = H / (1 - H), with nothing broken
* inside it. This also keeps the real load of the inverting gate on out.

* supplies and controls
vdd vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

* low end of the hold swing
vinlow inlow 0 dc 0.18 ac 1
xlow vdd 0 inlow outlow ibiaslow pd pdb buffer
ireflow ibiaslow 0 1e-6
cloadlow outlow 0 5p

* clamp level
vinmid inmid 0 dc 0.33 ac 1
xmid vdd 0 inmid outmid ibiasmid pd pdb buffer
irefmid ibiasmid 0 1e-6
cloadmid outmid 0 5p

* high end of the hold swing
vinhigh inhigh 0 dc 0.48 ac 1
xhigh vdd 0 inhigh outhigh ibiashigh pd pdb buffer
irefhigh ibiashigh 0 1e-6
cloadhigh outhigh 0 5p

.control
ac dec 40 10 1e9

* loop gain of each level from its closed-loop response
let hlow = v(outlow) / v(inlow)
let hmid = v(outmid) / v(inmid)
let hhigh = v(outhigh) / v(inhigh)
let tlow = hlow / (1 - hlow)
let tmid = hmid / (1 - hmid)
let thigh = hhigh / (1 - hhigh)
let glow = db(tlow)
let gmid = db(tmid)
let ghigh = db(thigh)
let plow = 180 / pi * cph(tlow)
let pmid = 180 / pi * cph(tmid)
let phigh = 180 / pi * cph(thigh)

* margins at the upper unity crossing
meas ac fc_low_hz when glow=0 fall=last
meas ac fc_mid_hz when gmid=0 fall=last
meas ac fc_high_hz when ghigh=0 fall=last
meas ac phase_low_deg find plow when glow=0 fall=last
meas ac phase_mid_deg find pmid when gmid=0 fall=last
meas ac phase_high_deg find phigh when ghigh=0 fall=last
let pm_low_deg = 180 + phase_low_deg - 360 * floor((180 + phase_low_deg) / 360)
let pm_mid_deg = 180 + phase_mid_deg - 360 * floor((180 + phase_mid_deg) / 360)
let pm_high_deg = 180 + phase_high_deg - 360 * floor((180 + phase_high_deg) / 360)
let pm_deg = min(min(pm_low_deg, pm_mid_deg), pm_high_deg)

* crossing and dc gain at the clamp level
let fc_mhz = fc_mid_hz / 1e6
let gain_db = gmid[0]

echo "pm_low_deg = $&pm_low_deg"
echo "pm_mid_deg = $&pm_mid_deg"
echo "pm_high_deg = $&pm_high_deg"
echo "fc_mhz = $&fc_mhz"
echo "gain_db = $&gain_db"
echo "pm_deg = $&pm_deg"
.endc
.end
