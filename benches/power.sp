* vencol supply power: one read, then sleep

.include $ROOT/benches/include/fixture.inc
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/column.spice
* 12 ns of sequencer delay, above the largest step, so that no step is cut back past its outputs
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/vencol_seq"] delay=12e-9
.param code0=0 code1=0 code2=0 code3=0 code4=0 code5=0 code6=0 dgpix=0 dgblind=0
.param tint0=0 tint1=0 tint2=0 tint3=1.2 tint4=0 tint5=1.2 tint6=0
.param twake0=0 twake1=0 twake2=1.2 twake3=0 twake4=1.2 twake5=0 twake6=0 twake7=0

* A 10 ns step stops with "timestep too small" as the column wakes at ff_hot.
.options reltol=1e-4 xtrtol=7

.control
save vdd#branch vdd pd_seq valid
tran 10e-9 10e-6 0 4e-9 uic
meas tran wake_start when v(pd_seq)=0.6 fall=1
meas tran sleep_start when v(pd_seq)=0.6 rise=1 td=$&wake_start
meas tran supply_active avg i(vdd) from=$&wake_start to=$&sleep_start
let sleep_from = sleep_start + 1e-6
meas tran supply_sleep avg i(vdd) from=$&sleep_from to=10e-6
meas tran level avg v(vdd) from=0 to=10e-6
let active_uw = -supply_active * level * 1e6
let pd_ua = -supply_sleep * 1e6
echo "active_uw = $&active_uw"
echo "pd_ua = $&pd_ua"
.endc

.end
