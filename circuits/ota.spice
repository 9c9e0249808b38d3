* integrator ota

.subckt ota vdd vss inp inn out ibias pd pdb

* bias mirror
* short length keeps the bias gates light, so the ota wakes fast
xbias ibias ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xtail tail ibias vdd vdd sg13_lv_pmos w=36u l=0.5u ng=9
xfeedn vbn ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xfeedc vcn ibias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1

* nmos sink bias
xdiodb vbn vbn vss vss sg13_lv_nmos w=2u l=2u ng=1

* cascode gate bias
* resistor drops set the folding sinks near 0.35 V and the load mirror near
* 0.17 V below vdd, because diode levels drift too far over the corners
xdiodc vcn vcn vrefn vss sg13_lv_nmos w=4u l=1u ng=1
xdropc vrefn vss vss rppd w=0.5u l=320u
xfeedp vcp vbn vss vss sg13_lv_nmos w=1u l=2u ng=1
xdropp vdd vrefp vss rppd w=0.5u l=170u
xdiodp vcp vcp vrefp vdd sg13_lv_pmos w=5u l=0.5u ng=1

* input pair, split for a common-centroid layout
xinn1 fa inn tail tail sg13_lv_pmos w=250u l=1u ng=10
xinn2 fa inn tail tail sg13_lv_pmos w=250u l=1u ng=10
xinp1 fb inp tail tail sg13_lv_pmos w=250u l=1u ng=10
xinp2 fb inp tail tail sg13_lv_pmos w=250u l=1u ng=10

* folding sinks
* long channel for output resistance; each carries half the tail plus 10 uA
xsinka fa vbn vss vss sg13_lv_nmos w=12u l=2u ng=2
xsinkb fb vbn vss vss sg13_lv_nmos w=12u l=2u ng=2

* nmos cascodes
* short channel keeps the folding-node pole above 100 MHz; an l of 1 um
* adds 1.4 dB of gain and costs 2 degrees of margin
xcana yg vcn fa vss sg13_lv_nmos w=20u l=0.5u ng=4
xcanb out1 vcn fb vss sg13_lv_nmos w=20u l=0.5u ng=4

* pmos load, wide-swing cascode mirror
* the cascode gate has its own bias; a self-biasing resistor on the diode
* side put a pole near 20 MHz into half the signal
xcapa yg vcp pa vdd sg13_lv_pmos w=20u l=0.5u ng=4
xcapb out1 vcp pb vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmira pa yg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmirb pb yg vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4

* output stage
* pmos driver lets the first stage sit near 0.75 V, clear of the nmos
* low-vds region; 75 uA
xdrive out out1 vdd vdd sg13_lv_pmos w=40u l=0.2u ng=8
xsink out vbn vss vss sg13_lv_nmos w=30u l=2u ng=6

* miller compensation
* 0.42 pF sets wu near 1e9 rad/s; the zero resistor puts its zero near the output pole
xzero out1 comp vss rppd w=1u l=45u
xmiller comp out cap_cmim w=16.7u l=16.7u
cmillerbp out vss 6f

* power down
xoffp ibias pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoffd out1 pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoffn vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* wire loads
cwtail tail vss 10f
cwfa fa vss 5f
cwfb fb vss 5f
cwyg yg vss 5f
cwout1 out1 vss 5f
.ends ota
