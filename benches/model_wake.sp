* bias, trim dac and buffer waking from power-down, for the real-number model

* supplies, bias and dac
vdd vdd 0 {vdd}
xbias vdd 0 pd pdb iota ibuf bias
xdac vdd 0 out code0 code1 code2 code3 code4 code5 code6 pd pdb dac

* bias load for the ota behind an ammeter
viota_meter iota iota_load 0
xload_ota iota_load iota_load vdd vdd sg13_lv_pmos w=2u l=2u

* buffer into its 5 pF, its input stepped by 10 mV at vclamp once awake
xbuffer vdd 0 cds out_buffer ibuf pd pdb buffer
vcds cds 0 pwl(0 0.33 4.5u 0.33 4.501u 0.34)
cout out_buffer 0 5p
rout out_buffer vclamp 10meg
vvclamp vclamp 0 0.33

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

.options method=gear reltol=1e-5

.control
save i(viota_meter) i(vdac_meter) v(out_buffer)
tran 2n 5u 0 1n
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

* buffer settling, as a time constant from its 63 % point
meas tran out_before avg v(out_buffer) from=4.4u to=4.5u
meas tran out_after avg v(out_buffer) from=4.95u to=5u
let out_mark = out_before + 0.632 * (out_after - out_before)
meas tran out_rise when v(out_buffer)=$&out_mark rise=1 td=4.5u
let tau_buffer = out_rise - 4.5005e-6
let buffer_step = out_after - out_before
echo "model: buffer tau $&tau_buffer step $&buffer_step"
.endc
.end
