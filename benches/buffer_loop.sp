* buffer loop gain at unity into 5 pF

* open copy of the buffer, its inverting gate brought out as fb
.subckt buffer_open vdd vss in fb out ibias pd pdb
xmb ibias ibias vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xmt tail ibias vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xmo out ibias vdd vdd sg13_lv_pmos w=64u l=2u ng=16
xmi1 first in tail tail sg13_lv_pmos w=20u l=2u ng=4
xmi2 mirror fb tail tail sg13_lv_pmos w=20u l=2u ng=4
xml1 mirror mirror vss vss sg13_lv_nmos w=2u l=2u ng=1
xml2 first mirror vss vss sg13_lv_nmos w=2u l=2u ng=1
xmg out first vss vss sg13_lv_nmos w=32u l=2u ng=8
xrz first zero vss rppd w=0.5u l=16u
xcc zero out cap_cmim w=28u l=28u
cbottom out vss 8f
xmpd_bias ibias pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpd_first first pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpd_mirror mirror pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
cw_ibias ibias vss 5f
cw_tail tail vss 3f
cw_first first vss 3f
cw_mirror mirror vss 2f
cw_zero zero vss 2f
.ends buffer_open

* supplies and controls
vdd vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

* open loop, closed at dc through lbreak and driven at ac through cbreak
vin in 0 dc 0.33
xopen vdd 0 in fb out ibias pd pdb buffer_open
iref ibias 0 1e-6
lbreak out fb 1e9
cbreak fb inject 1
vinject inject 0 dc 0 ac 1
cload out 0 5p
* stand-in for the inverting gate that out drives in the closed block
cgate out 0 60f

* block itself, closed, as a cross-check through H/(1-H)
vinc inc 0 dc 0.33 ac 1
xblock vdd 0 inc outc ibiasc pd pdb buffer
irefc ibiasc 0 1e-6
cloadc outc 0 5p

* open copy closed at unity, to check H/(1-H) against its own break
vincc incc 0 dc 0.33 ac 1
xcopyc vdd 0 incc outcc outcc ibiascc pd pdb buffer_open
irefcc ibiascc 0 1e-6
cloadcc outcc 0 5p

.control
* sweep the input common mode
set pms = ( )
foreach cm 0.18 0.33 0.48
  alter vin dc = $cm
  alter vinc dc = $cm
  alter vincc dc = $cm
  ac dec 40 1e3 1e9

  * loop gain of the open copy
  let loop = -v(out)/v(fb)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)
  meas ac fc when loopdb=0
  meas ac ph find loopph at=fc
  let pm = 180 + ph
  let fmhz = fc/1e6
  let a0 = loopdb[0]

  * loop gain of the block from its closed-loop response
  let close = v(outc)/v(inc)
  let blockloop = close/(1 - close)
  let blockdb = db(blockloop)
  let blockph = 180/pi*cph(blockloop)
  meas ac fcb when blockdb=0
  meas ac phb find blockph at=fcb
  let pmb = 180 + phb

  * loop gain of the closed copy from its closed-loop response
  let closecopy = v(outcc)/v(incc)
  let copyloop = closecopy/(1 - closecopy)
  let copydb = db(copyloop)
  let copyph = 180/pi*cph(copyloop)
  meas ac fcc when copydb=0
  meas ac phc find copyph at=fcc
  let pmc = 180 + phc
  echo "check $cm V: open copy $&pm deg, closed copy $&pmc deg, block $&pmb deg"

  echo "input $cm V: crossing $&fmhz MHz, dc gain $&a0 dB, margin $&pm deg, block $&pmb deg"
  set pms = ( $pms $&pm )
  if $cm eq 0.33
    echo "fc_mhz = $&fmhz"
    echo "gain_db = $&a0"
    echo "pm_block_deg = $&pmb"
  end
  destroy all
end

* report the smallest margin
let low = 1000
foreach p $pms
  if $p < low
    let low = $p
  end
end
echo "pm_deg = $&low"
.endc
.end
