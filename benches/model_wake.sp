* bias and trim dac waking from power-down, for the real-number model

* supplies, bias and dac
vdd vdd 0 {vdd}
xbias vdd 0 pd pdb iota ibuf bias
xdac vdd 0 out code0 code1 code2 code3 code4 code5 code6 pd pdb dac

* bias loads for the ota and the buffer, the ota's behind an ammeter
viota_meter iota iota_load 0
xload_ota iota_load iota_load vdd vdd sg13_lv_pmos w=2u l=2u
xload_buffer ibuf ibuf vdd vdd sg13_lv_pmos w=2u l=2u

* col held at 0.45 V through an ammeter
vdac_meter out held 0
vheld held 0 0.45

* full code, where the dac's current is largest and slowest
vcode6 code6 0 0
vcode5 code5 0 {vdd}
vcode4 code4 0 {vdd}
vcode3 code3 0 {vdd}
vcode2 code2 0 {vdd}
vcode1 code1 0 {vdd}
vcode0 code0 0 {vdd}

* power-down released at 0.5 us through kit cells
vrun run_in 0 pwl(0 0 0.5u 0 0.501u {vdd})
xrun_a pd run_in vdd 0 sg13g2_inv_1
xrun_b pdb pd vdd 0 sg13g2_inv_1

.options method=gear reltol=1e-4

.control
save i(viota_meter) i(vdac_meter)
tran 2n 4.5u 0 2n
meas tran bias_final avg i(viota_meter) from=4u to=4.5u
meas tran dac_final avg i(vdac_meter) from=4u to=4.5u
let bias_share = i(viota_meter) / bias_final
let dac_share = i(vdac_meter) / dac_final
meas tran bias_rise when bias_share=0.632 rise=1
meas tran dac_rise when dac_share=0.632 rise=1
meas tran bias_last when bias_share=0.999 cross=last
meas tran dac_last when dac_share=0.999 cross=last
let tau_bias = bias_rise - 0.5e-6
let tau_dac = dac_rise - 0.5e-6
let settle_bias = bias_last - 0.5e-6
let settle_dac = dac_last - 0.5e-6
echo "model: wake tau_bias $&tau_bias tau_dac $&tau_dac settle_bias $&settle_bias settle_dac $&settle_dac"
echo "model: wake_level bias $&bias_final dac $&dac_final"
.endc
.end
