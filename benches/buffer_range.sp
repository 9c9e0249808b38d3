* buffer dc range, offset and supply

* supplies and controls
vdd vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

* buffer on the hold node, 5 pF load
vin in 0 dc 0.33
xbuf vdd 0 in out ibias pd pdb buffer
iref ibias 0 1e-6
cload out 0 5p

* powered-down copy on its own supply, output forced
vddoff vddoff 0 {vdd}
vpdon pdon 0 {vdd}
vpdbon pdbon 0 0
vinoff inoff 0 dc 0.33
xoff vddoff 0 inoff outoff ibiasoff pdon pdbon buffer
* the bias block sleeps too and sinks nothing
rbiasoff ibiasoff 0 1e12
voutoff outoff 0 dc 0.48

.control
* sweep the input in 1 mV steps
dc vin 0.1 0.6 1e-3
let err = v(out) - v(in)
let slope = deriv(v(out))
let idx = 230
let vos = 1e3*err[idx]
let supply = -1e6*i(vdd)[idx]
echo "vos_mv = $&vos"
echo "supply_ua = $&supply"

* walk out from 0.33 V while the slope holds within 0.1 % of unity
let last = length(slope) - 1
let k = idx
let go = 1
while go
  if k = 0
    let go = 0
  else
    if abs(slope[k - 1] - 1) > 1e-3
      let go = 0
    else
      let k = k - 1
    end
  end
end
let lo = v(in)[k]
let k = idx
let go = 1
while go
  if k = last
    let go = 0
  else
    if abs(slope[k + 1] - 1) > 1e-3
      let go = 0
    else
      let k = k + 1
    end
  end
end
let hi = v(in)[k]
echo "lin_lo_v = $&lo"
echo "lin_hi_v = $&hi"

* walk out again while out - in stays within 1 mV of its value at 0.33 V
let k = idx
let go = 1
while go
  if k = 0
    let go = 0
  else
    if abs(err[k - 1] - err[idx]) > 1e-3
      let go = 0
    else
      let k = k - 1
    end
  end
end
let lo1 = v(in)[k]
let k = idx
let go = 1
while go
  if k = last
    let go = 0
  else
    if abs(err[k + 1] - err[idx]) > 1e-3
      let go = 0
    else
      let k = k + 1
    end
  end
end
let hi1 = v(in)[k]
echo "lin_mv_lo_v = $&lo1"
echo "lin_mv_hi_v = $&hi1"

* report the slope at the ends of the required range
let s16 = slope[60]
let s50 = slope[400]
echo "slope_160mv = $&s16"
echo "slope_500mv = $&s50"

* power-down: supply and output leakage with out forced to 0.18 and 0.48 V
dc voutoff 0.18 0.48 0.3
let leak = 1e9*abs(i(voutoff))
let leakmax = vecmax(leak)
let pdsup = -1e9*i(vddoff)[1]
echo "pd_leak_na = $&leakmax"
echo "pd_supply_na = $&pdsup"
.endc
.end
