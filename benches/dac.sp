* trim dac with its own reference
.option method=gear reltol=1e-4
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 tpd=0.5e-6

* supplies, bias and dac apart so that the dac current can be read
vdb vdb 0 {vdd}
vdd vdd 0 {vdd}
xb vdb 0 pd pdb iota ibuf bias
xd vdd 0 out code0 code1 code2 code3 code4 code5 code6 pd pdb dac

* bias loads for the ota and the buffer
xlo iota iota vdb vdb sg13_lv_pmos w=2u l=2u
xlb ibuf ibuf vdb vdb sg13_lv_pmos w=2u l=2u

* column held at 0.45 V through 50 Ohm, with a sense for the noise run
vsense out hold 0
hsense isense 0 vsense 1
rsense isense 0 1meg
rh hold held 50
vh held 0 0.45
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k

* code pins from kit buffers
ec0 c0 0 vdb 0 {b0}
ec1 c1 0 vdb 0 {b1}
ec2 c2 0 vdb 0 {b2}
ec3 c3 0 vdb 0 {b3}
ec4 c4 0 vdb 0 {b4}
ec5 c5 0 vdb 0 {b5}
ec6 c6 0 vdb 0 {b6}
xc0 code0 c0 vdb 0 sg13g2_buf_1
xc1 code1 c1 vdb 0 sg13g2_buf_1
xc2 code2 c2 vdb 0 sg13g2_buf_1
xc3 code3 c3 vdb 0 sg13g2_buf_1
xc4 code4 c4 vdb 0 sg13g2_buf_1
xc5 code5 c5 vdb 0 sg13g2_buf_1
xc6 code6 c6 vdb 0 sg13g2_buf_1

* power-down released at tpd through kit cells
bpd run 0 v = v(vdb) * min(max((time - {tpd}) / 1e-9, 0), 1)
xi1 pd run vdb 0 sg13g2_inv_1
xi2 pdb pd vdb 0 sg13g2_inv_1

.control
save i(vsense) i(vdd)
let codes = vector(5)
let codes[0] = 0
let codes[1] = 1
let codes[2] = -1
let codes[3] = 63
let codes[4] = -63
let current = vector(5)
let supply = vector(5)
let settle = vector(5)
let asleep = vector(5)
let failed = 0

* transient from pd release at each code
let k = 0
while k < 5
  let code = codes[k]
  let magnitude = abs(code)
  let level = code lt 0
  alterparam b6 = $&level
  let level = magnitude % 2
  alterparam b0 = $&level
  let level = floor(magnitude / 2) % 2
  alterparam b1 = $&level
  let level = floor(magnitude / 4) % 2
  alterparam b2 = $&level
  let level = floor(magnitude / 8) % 2
  alterparam b3 = $&level
  let level = floor(magnitude / 16) % 2
  alterparam b4 = $&level
  let level = floor(magnitude / 32) % 2
  alterparam b5 = $&level
  reset
  tran 2e-9 4.5e-6
  let ifinal = -1
  let sfinal = -1
  let sdown = -1
  meas tran sdown avg i(vdd) from=0.3e-6 to=0.5e-6
  let asleep[k] = -sdown
  meas tran ifinal avg i(vsense) from=4e-6 to=4.5e-6
  meas tran sfinal avg i(vdd) from=4e-6 to=4.5e-6
  let current[k] = ifinal
  let supply[k] = -sfinal
  if sfinal eq -1 or ifinal eq -1 or sdown eq -1
    echo "dac: no supply reading at code $&code"
    let failed = 1
  end

  * settling to 0.02 % of the full-code current, timed from pd release
  if magnitude eq 63
    let err = abs(i(vsense) - ifinal) / abs(ifinal)
    let tcross = -1
    meas tran tcross when err=2e-4 cross=last
    if tcross lt 0
      echo "dac: no settling crossing at code $&code"
      let failed = 1
    end
    let settle[k] = tcross - 0.5e-6
  end
  echo "dac: code $&code current $&ifinal supply $&sfinal"
  destroy all
  let k = k + 1
end

* output current noise at full code, awake from the start
alterparam tpd = -1e-6
let k = 3
let noise = vector(5)
while k < 5
  let code = codes[k]
  let level = code lt 0
  alterparam b6 = $&level
  alterparam b0 = 1
  alterparam b1 = 1
  alterparam b2 = 1
  alterparam b3 = 1
  alterparam b4 = 1
  alterparam b5 = 1
  reset
  op
  let iop = i(vsense)
  echo "dac: noise point at code $&code current $&iop"
  if abs(iop) lt 0.5 * abs(current[k])
    echo "dac: the operating point at code $&code is not the running one"
    let failed = 1
  end
  destroy all
  noise v(isense) vdummy dec 20 0.1 1e8
  setplot previous
  let f = real(frequency)
  let phase = f * 4e-6
  let sinc = sin(pi * phase) / (pi * phase)
  let window = (phase lt 4) * sinc * sinc + (phase ge 4) * 0.5 / (pi * phase) ^ 2
  let y = onoise_spectrum * onoise_spectrum * window
  let n = length(y)
  let area = 0
  let j = 1
  while j < n
    let area = area + 0.5 * (y[j] + y[j - 1]) * (f[j] - f[j - 1])
    let j = j + 1
  end
  let noise[k] = sqrt(area)
  let density = onoise_spectrum[20]
  echo "dac: noise at code $&code, 1 Hz density $&density A/rtHz"
  destroy all
  let k = k + 1
end

* power-down supply, the largest over the codes
let sleep_ua = vecmax(asleep) * 1e6
echo "dac: power-down supply $&sleep_ua uA"

* figures
let zero = current[0]
let span_plus = abs(current[3] - zero)
let span_minus = abs(current[4] - zero)
let lsb = (span_plus + span_minus) / 126
let lsb_na = lsb * 1e9
let sign_match_pct = 100 * (span_plus / span_minus - 1)
let step_p1_lsb = abs(current[1] - zero) / lsb
let step_m1_lsb = abs(current[2] - zero) / lsb
let settle_us = settle[3]
if settle[4] gt settle_us
  let settle_us = settle[4]
end
let settle_us = settle_us * 1e6
let supply_ua = supply[3]
if supply[4] gt supply_ua
  let supply_ua = supply[4]
end
let supply_ua = supply_ua * 1e6
let noise_full_na = noise[3]
if noise[4] gt noise_full_na
  let noise_full_na = noise[4]
end
let noise_full_na = noise_full_na * 1e9
let noise_plus = noise[3] * 1e9
let noise_minus = noise[4] * 1e9
echo "dac: full-code noise +63 $&noise_plus nA, -63 $&noise_minus nA"
if failed
  echo "dac: a measure found no event, so no figures are printed"
else
  echo "lsb_na = $&lsb_na"
  echo "sign_match_pct = $&sign_match_pct"
  echo "step_p1_lsb = $&step_p1_lsb"
  echo "step_m1_lsb = $&step_m1_lsb"
  echo "settle_us = $&settle_us"
  echo "supply_ua = $&supply_ua"
  echo "noise_full_na = $&noise_full_na"
end
.endc
.end
