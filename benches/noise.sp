* vencol readout noise: block spectra for the read's folding

* vencol/noise.py writes this deck out with the corner's header and netlist
* in front, the sum over the extracted pre devices and the pair's gate
* capacitance in place of the two markers below.

* drawn core with its own bias block, read open loop from vref
* sense joins col as in the column, and the servo's 1 F holds both at ac
* ground below the read's band, so cint loads vo and col follows vo only at dc
xcore vdd 0 col col inp vo cds cds rst rstb clamp chop chopb iota pd pdb core
xbias_ota vdd 0 pd pdb iota ibuf_ota bias
xdiode_ota_buf ibuf_ota ibuf_ota vdd vdd sg13_lv_pmos w=2u l=2u
* start its bias core at the running point
.nodeset v(xbias_ota.nb)=0.3 v(xbias_ota.pb)=0.7
vdd vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}
vclampgate clamp 0 0
vchop chop 0 0
vchopb chopb 0 {vdd}
vinp inp 0 dc 0.45 ac 1
cload vo 0 2p
vcds cds 0 0.33
vlevel level 0 0
efeedback feedback 0 vo level 1
lservo feedback col 1e6
cservo col 0 1

* trim dac and its bias into a held column
xbias vdd 0 dpd dpdb iota_dummy ibuf_dummy bias
xdiode_ota iota_dummy iota_dummy vdd vdd sg13_lv_pmos w=2u l=2u
xdiode_buf ibuf_dummy ibuf_dummy vdd vdd sg13_lv_pmos w=2u l=2u
xdac vdd 0 dout code0 code1 code2 code3 code4 code5 code6 dpd dpdb dac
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

* KLU breaks .noise
.options sparse reltol=1e-4

.control
op
let supply = v(vdd)
$GATE_SIDES
let gate = gate_a
if gate_b > gate_a
  let gate = gate_b
end
echo "ota: gate side a $&gate_a side b $&gate_b"
echo "ota: gate_farad $&gate"
setplot const
let supply = op1.supply
destroy all

* ota input noise at three output levels in each static chop state
* Group pre holds the extracted devices ahead of chopper 2, whose noise the
* chopper moves: chopper 1, the input pair, the folding sinks with their
* degeneration, and chopper 2's own switches. Group post is every other
* source of the run, taken as the total less pre.
let levels = vector(3)
let levels[0] = 0.25
let levels[1] = 0.45
let levels[2] = 0.65
let chopped = 0
while chopped < 2
  set state = a
  if chopped > 0
    set state = b
  end
  let level = supply * chopped
  alter vchop dc = $&level
  let level = supply * (1 - chopped)
  alter vchopb dc = $&level
  let k = 0
  while k < 3
    let shift = levels[k] - 0.45
    alter vlevel dc = $&shift
    noise v(vo) vinp dec 20 0.1 1e9 1
    setplot previous
    let gain_squared = (onoise_spectrum / inoise_spectrum)^2
$PRE_SUM
    let post = onoise_spectrum^2 - pre
    let pre_density = sqrt(pre / gain_squared)
    let post_density = sqrt(post / gain_squared)
    wrdata noise_ota_{$state}_{$&k}_pre pre_density
    wrdata noise_ota_{$state}_{$&k}_post post_density
    destroy all
    let k = k + 1
  end
  let chopped = chopped + 1
end
alter vlevel dc = 0
alter vchop dc = 0
alter vchopb dc = $&supply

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
