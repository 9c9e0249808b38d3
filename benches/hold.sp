* hold droop at the clamp level

* supplies and controls
vdd vdd 0 {vdd}
vclamp vclampsrc 0 0.33
rclamp vclampsrc vclamp 50
vpd pd 0 0
vpdb pdb 0 {vdd}

* held high: hold block, off clamp switch, coupling cap to a still vo, buffer load
xhold_high cds_high vclamp pd 0 hold
xclamp_high cds_high 0 vclamp 0 sg13_lv_nmos w=1u l=0.5u ng=1
ccc_high vo cds_high 1p
xbuf_high vdd 0 cds_high out_high ibias_high pd pdb buffer
iref_high ibias_high 0 1e-6
cload_high out_high 0 5p

* held low, likewise
xhold_low cds_low vclamp pd 0 hold
xclamp_low cds_low 0 vclamp 0 sg13_lv_nmos w=1u l=0.5u ng=1
ccc_low vo cds_low 1p
xbuf_low vdd 0 cds_low out_low ibias_low pd pdb buffer
iref_low ibias_low 0 1e-6
cload_low out_low 0 5p

* integrator output, held still through the valid window
vvo vo 0 0.45

* precharge through bench switches that open at 0.9 us
vpre_high pre_high 0 0.48
vpre_low pre_low 0 0.18
vcharge charge 0 pwl 0 1 0.9e-6 1 0.901e-6 0
scharge_high pre_high cds_high charge 0 precharge
scharge_low pre_low cds_low charge 0 precharge
.model precharge sw vt=0.5 vh=0.1 ron=1e3 roff=1e16
.options reltol=1e-5

.control
* let the node settle after the switch opens, then watch 0.5 us
tran 2e-9 1.5e-6
meas tran high_start find v(cds_high) at=1e-6
meas tran high_end find v(cds_high) at=1.5e-6
meas tran low_start find v(cds_low) at=1e-6
meas tran low_end find v(cds_low) at=1.5e-6
let dhigh = 1e3*(high_end - high_start)
let dlow = 1e3*(low_end - low_start)
echo "droop_high_mv = $&dhigh"
echo "droop_low_mv = $&dlow"
let worst = abs(dhigh)
if abs(dlow) > worst
  let worst = abs(dlow)
end
echo "droop_mv = $&worst"
.endc
.end
