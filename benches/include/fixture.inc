* column read fixture

* supplies and bench references through 50 Ohm
vdd vdd 0 {vdd}
vvd vd_src 0 0.75
rvd vd_src vd 50
vvb vb_src 0 0.15
rvb vb_src vb 50
vvref vref_src 0 0.45
rvref vref_src vref 50
vvclamp vclamp_src 0 0.33
rvclamp vclamp_src vclamp 50

* bolometer with substrate temperature and self-heating
* The clamp on the thermal node only keeps a solver's trial steps finite.
.subckt bolometer a b dg heat=1
bcurrent a b i = v(a,b) * (1 + v(dg)) * exp(0.02 * (temper - 27 + min(max(v(th), -5), 5))) / 20e3
bpower 0 th i = {heat} * v(a,b) * v(a,b) * (1 + v(dg)) * exp(0.02 * (temper - 27 + min(max(v(th), -5), 5))) / 20e3
cthermal th 0 1e-9
rthermal th 0 1e7
.ends bolometer

* selected pixel and its row gate
vdgpix dgpix 0 {dgpix}
xpixel vd pix dgpix bolometer heat=1
xrow col pix sel_gate selb_gate vdd 0 rowsel

* blind bolometer, thermally tied to the substrate
vdgblind dgblind 0 {dgblind}
xblindbolo blind vb dgblind bolometer heat=0

* unselected rows of the array, one instance for the 31 since they only load col
xoff col off vss_gate vdd_gate vdd 0 rowsel m=31
vgate_off vss_gate 0 0
vgate_offb vdd_gate vdd 0
roff vd off 645
ccol col 0 0.6p

* column under test with its loads; the next stage also ties out to vclamp through 10 MOhm
xcolumn vdd 0 col blind vref vclamp out code6 code5 code4 code3 code2 code1 code0
+ pd_seq rst_seq clamp_seq sel_seq chop_seq sel_gate selb_gate column
cvo xcolumn.vo 0 2p
cout out 0 5p
rout out vclamp_src 10meg

* trim code pins (1 or 0 from the bench) at the supply's level
* Each pin is static through a read and is driven through the output resistance
* of a kit buf_1 (1.0 kOhm low, 1.7 kOhm high at tt), which holds the DAC's
* switch gates against the kicks of col. Seven buffers as transistors took a
* fifth of a read's time.
vcode6 code6_in 0 {code6 * vdd}
vcode5 code5_in 0 {code5 * vdd}
vcode4 code4_in 0 {code4 * vdd}
vcode3 code3_in 0 {code3 * vdd}
vcode2 code2_in 0 {code2 * vdd}
vcode1 code1_in 0 {code1 * vdd}
vcode0 code0_in 0 {code0 * vdd}
rcode6 code6_in code6 1.5k
rcode5 code5_in code5 1.5k
rcode4 code4_in code4 1.5k
rcode3 code3_in code3 1.5k
rcode2 code2_in code2 1.5k
rcode1 code1_in code1 1.5k
rcode0 code0_in code0 1.5k

* sequencer inputs: reset, one read request, lengths on pins
* The request wakes the column at 612 ns (the clock edge at 600 ns and the
* sequencer's 12 ns delay that the deck gives). A 10 ns step that ran onto that
* edge stalled the solver there with "timestep too small" in reads at every
* corner, so the source below puts time points just ahead of it and on it.
vwake_mark wake_mark 0 pwl(0 0 605n 0 612n 0 613n 0 620n 0)
rwake_mark wake_mark 0 1k
vrstn rstn 0 pwl(0 0 320n 0 321n {vdd})
vread read 0 pwl(0 0 520n 0 521n {vdd} 620n {vdd} 621n 0)
vti6 ti6 0 {tint6}
vti5 ti5 0 {tint5}
vti4 ti4 0 {tint4}
vti3 ti3 0 {tint3}
vti2 ti2 0 {tint2}
vti1 ti1 0 {tint1}
vti0 ti0 0 {tint0}
vtw7 tw7 0 {twake7}
vtw6 tw6 0 {twake6}
vtw5 tw5 0 {twake5}
vtw4 tw4 0 {twake4}
vtw3 tw3 0 {twake3}
vtw2 tw2 0 {twake2}
vtw1 tw1 0 {twake1}
vtw0 tw0 0 {twake0}

* sequencer through bridges; one threshold so that a slow edge is never unknown
* The deck that includes this file gives the sequencer's d_cosim model.
aadc [rstn read ti6 ti5 ti4 ti3 ti2 ti1 ti0 tw7 tw6 tw5 tw4 tw3 tw2 tw1 tw0]
+ [drstn dread dti6 dti5 dti4 dti3 dti2 dti1 dti0 dtw7 dtw6 dtw5 dtw4 dtw3 dtw2 dtw1 dtw0] to_digital
.model to_digital adc_bridge in_low=0.6 in_high=0.6
asequencer [dclk drstn dread dti6 dti5 dti4 dti3 dti2 dti1 dti0 dtw7 dtw6 dtw5 dtw4 dtw3 dtw2 dtw1 dtw0]
+ [dpd drst dclamp dsel dchop dvalid dbusy] sequencer
adac_high [dpd drst] [pd_seq rst_seq] to_analog_high
.model to_analog_high dac_bridge out_low=0 out_high=1.2 out_undef=1.2 t_rise=1n t_fall=1n
adac_low [dclamp dsel dchop dvalid dbusy] [clamp_seq sel_seq chop_seq valid busy] to_analog_low
.model to_analog_low dac_bridge out_low=0 out_high=1.2 out_undef=0 t_rise=1n t_fall=1n

* 10 MHz clock, rising at 350 ns and every 100 ns after
* It stays digital, because it reaches only the sequencer and analog edges
* would cost the solver a dozen steps each. It starts at 300 ns, once the
* column has powered up from zero: Icarus cannot step back in time, and a
* clock event inside the power-up transient made ngspice reject a step past it.
vclock_control clock_control 0 0
aclock clock_control dclock_free clock
vclock_enable clock_enable 0 pwl(0 0 300n 0 301n {vdd})
aclock_enable [clock_enable] [dclock_enable] to_digital
aclock_gate [dclock_free dclock_enable] dclk clock_gate
.model clock_gate d_and
.model clock d_osc cntl_array=[-1 1] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=180
