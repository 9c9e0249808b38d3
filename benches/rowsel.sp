* rowsel on-resistance at the column level

xg col far sel selb vdd 0 rowsel
vdd vdd 0 {vdd}
vsel sel 0 {vdd}
vselb selb 0 0
vcol col 0 0.45
ifar 0 far dc 0

.control
* pull 15 uA each way through the gate
dc ifar -15e-6 15e-6 30e-6
let ron = (v(far)[1] - v(far)[0]) / 30e-6
echo "ron_ohm = $&ron"
.endc
.end
