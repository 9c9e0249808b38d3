* vencol column

.subckt column vdd vss col blind vref vclamp out code6 code5 code4 code3 code2 code1 code0
+ pd_in rst_in clamp_in sel_in chop_in sel selb

* bias and switch levels
xbias vdd vss pd pdb iota ibuf bias
xdrivers vdd vss pd_in rst_in clamp_in sel_in chop_in pd pdb rst rstb clamp sel selb chop chopb drivers

* integrator and clamp
* sense, the ota's inverting input, joins col here, outside the drawn core
xcore vdd vss col col vref vo cds vclamp rst rstb clamp chop chopb iota pd pdb core

* trim into the virtual ground
xdac vdd vss col code0 code1 code2 code3 code4 code5 code6 pd pdb dac

* blind bolometer gate, matched to the row gates of the array
xblind col blind sel selb vdd vss rowsel

* hold and output
xhold cds vclamp pd vss hold
xbuffer vdd vss cds out ibuf pd pdb buffer

* wire estimates across the 100 um column
cwire_vo vo vss 20f
cwire_cds cds vss 8f
cwire_bias_ota iota vss 15f
cwire_bias_buf ibuf vss 15f
.ends column
