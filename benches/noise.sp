* vencol readout noise: block spectra for the read's folding

* integrator ota, held at a dc output level by a servo open above 1 Hz
xota vdd 0 inp col vo ibias pd pdb ota
vdd vdd 0 {vdd}
ibias ibias 0 4e-6
vpd pd 0 0
vpdb pdb 0 {vdd}
vinp inp 0 dc 0.45 ac 1
cload vo 0 2p
xcc vo cds cap_cmim w=25.8u l=25.8u
chold cds 0 0.33p
rhold cds 0 1e9
vlevel level 0 0
efeedback feedback 0 vo level 1
lservo feedback col 1e6
cservo col 0 1

* trim dac and its bias into a held column
xbias vdd 0 dpd dpdb iota_dummy ibuf_dummy idac bias
xdiode_ota iota_dummy iota_dummy vdd vdd sg13_lv_pmos w=2u l=2u
xdiode_buf ibuf_dummy ibuf_dummy vdd vdd sg13_lv_pmos w=2u l=2u
xdac vdd 0 dout code0 code1 code2 code3 code4 code5 code6 idac dpd dpdb dac
vdpd dpd 0 0
vdpdb dpdb 0 {vdd}
vsense dout hold 0
vhold hold 0 0.45
hsense isense 0 vsense 1
rsense isense 0 1meg
vcode6 code6 0 0
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k

* output buffer into its load
xbuffer vdd 0 bin bout bbias bpd bpdb buffer
ibbias bbias 0 1e-6
vbpd bpd 0 0
vbpdb bpdb 0 {vdd}
vbin bin 0 dc 0.33 ac 1
cbout bout 0 5p

.control
op
let supply = v(vdd)
setplot const
let supply = op1.supply
destroy all

* ota input noise at three output levels
let levels = vector(3)
let levels[0] = 0.25
let levels[1] = 0.45
let levels[2] = 0.65
let k = 0
while k < 3
  let shift = levels[k] - 0.45
  alter vlevel dc = $&shift
  noise v(vo) vinp dec 20 0.1 1e9
  setplot previous
  wrdata noise_ota_$&k inoise_spectrum
  destroy all
  let k = k + 1
end

* dac output current noise at codes 0, 8, +63 and -63
let codes = vector(4)
let codes[0] = 0
let codes[1] = 8
let codes[2] = 63
let codes[3] = -63
let k = 0
while k < 4
  let code = codes[k]
  let magnitude = abs(code)
  let level = supply * (code lt 0)
  alter vcode6 dc = $&level
  let level = supply * (magnitude % 2)
  alter vcode0 dc = $&level
  let level = supply * (floor(magnitude / 2) % 2)
  alter vcode1 dc = $&level
  let level = supply * (floor(magnitude / 4) % 2)
  alter vcode2 dc = $&level
  let level = supply * (floor(magnitude / 8) % 2)
  alter vcode3 dc = $&level
  let level = supply * (floor(magnitude / 16) % 2)
  alter vcode4 dc = $&level
  let level = supply * (floor(magnitude / 32) % 2)
  alter vcode5 dc = $&level
  noise v(isense) vdummy dec 20 0.1 1e9
  setplot previous
  wrdata noise_dac_$&k onoise_spectrum
  destroy all
  op
  let current = i(vsense)
  echo "dac: code $&code current $&current"
  destroy all
  let k = k + 1
end

* buffer output noise
noise v(bout) vbin dec 20 0.1 1e9
setplot previous
wrdata noise_buffer onoise_spectrum
.endc

.end
