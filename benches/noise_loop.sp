* vencol broadband noise at vo, integrating

* vencol/noise.py writes this deck out with the corner's header and netlist
* in front.

* drawn core integrating in chop state a, reset open and clamp closed
* The CDS takes both of its levels in state a, so state b is not run.
xcore vdd 0 col col vref vo cds vclamp rst rstb clamp chop chopb iota pd pdb core
xbias vdd 0 pd pdb iota ibuf bias
xdiode_buf ibuf ibuf vdd vdd sg13_lv_pmos w=2u l=2u
.nodeset v(xbias.nb)=0.3 v(xbias.pb)=0.7
vdd vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}
vclampgate clamp 0 {vdd}
vchop chop 0 0
vchopb chopb 0 {vdd}

* references, ideal so that no bench resistor adds noise
vref vref 0 dc 0.45 ac 1
vvclamp vclamp 0 0.33
vvd vd 0 0.75

* cds loads: hold capacitor with its bleed off, and the column's wire
xhold cds vclamp pd 0 hold
cwire_cds cds 0 8f

* vo loads: the 2 pF column load and the column's wire
cload vo 0 2p
cwire_vo vo 0 20f

* col loads as in the read fixture, bolometers left off
* The selected pixel's and the blind's gates are on with their far ends
* open. The bolometers' conductance integrates noise only below about
* G / (2 pi Ccol), which the read's folding already covers.
ccol col 0 0.6p
xoff col off vss_gate vdd_gate vdd 0 rowsel m=31
vgate_off vss_gate 0 0
vgate_offb vdd_gate vdd 0
roff vd off 645
xrow col pix vdd 0 vdd 0 rowsel
xblind col blind vdd 0 vdd 0 rowsel
* dac output, the estimate that ota_loop uses
cdac col 0 0.15p

* servo on the dc level of vo, open above about 1 Hz
* The inductor holds the exact dc level, and a noiseless transconductance
* from vo to col damps it. g puts the servo's crossing near 1 Hz on Cint,
* and l puts its zero a few times lower.
vlevel level 0 0
eshift shifted level col 0 1
lservo feedback col 5e10
efeedback feedback 0 vo level 1
gservo 0 col vo shifted 1.26e-11

* KLU breaks .noise
.options sparse reltol=1e-4

.control
let levels = vector(3)
let levels[0] = 0.25
let levels[1] = 0.45
let levels[2] = 0.65
let k = 0
while k < 3
  let shift = levels[k] - 0.45
  alter vlevel dc = $&shift
  op
  let level = v(vo)
  let virtual = v(col)
  echo "loop: level $&k vo $&level col $&virtual"
  destroy all
  noise v(vo) vref dec 40 0.1 1e10
  setplot previous
  wrdata noise_loop_$&k onoise_spectrum
  destroy all
  let k = k + 1
end
.endc

.end
