* trim dac
.subckt dac vdd vss out code0 code1 code2 code3 code4 code5 code6 idac pd pdb

* sign and switch gates
xsign signb code6 vdd vss sg13g2_inv_1
xgp0 swp0 code0 signb pdb vdd vss sg13g2_nand3_1
xgn0 swn0 code0 code6 pdb vdd vss sg13g2_and3_1
xgp1 swp1 code1 signb pdb vdd vss sg13g2_nand3_1
xgn1 swn1 code1 code6 pdb vdd vss sg13g2_and3_1
xgp2 swp2 code2 signb pdb vdd vss sg13g2_nand3_1
xgn2 swn2 code2 code6 pdb vdd vss sg13g2_and3_1
xgp3 swp3 code3 signb pdb vdd vss sg13g2_nand3_1
xgn3 swn3 code3 code6 pdb vdd vss sg13g2_and3_1
xgp4 swp4 code4 signb pdb vdd vss sg13g2_nand3_1
xgn4 swn4 code4 code6 pdb vdd vss sg13g2_and3_1
xgp5 swp5 code5 signb pdb vdd vss sg13g2_nand3_1
xgn5 swn5 code5 code6 pdb vdd vss sg13g2_and3_1

* input diode for idac
xpin0 idac pa vdd vdd sg13_lv_pmos w=2u l=4u
xpin1 idac pa vdd vdd sg13_lv_pmos w=2u l=4u
xpin2 idac pa vdd vdd sg13_lv_pmos w=2u l=4u
xpin3 idac pa vdd vdd sg13_lv_pmos w=2u l=4u

* copies for the nmos reference and the compact nmos diode
xpn0 pnd pa vdd vdd sg13_lv_pmos w=2u l=4u
xpn1 pnd pa vdd vdd sg13_lv_pmos w=2u l=4u
xpn2 pnd pa vdd vdd sg13_lv_pmos w=2u l=4u
xpc pcd pa vdd vdd sg13_lv_pmos w=2u l=4u
xncd ncd nc vss vss sg13_lv_nmos w=2u l=4u

* compact nmos copies sink the pmos reference
xnr0 nrd nc vss vss sg13_lv_nmos w=2u l=4u
xnr1 nrd nc vss vss sg13_lv_nmos w=2u l=4u
xnr2 nrd nc vss vss sg13_lv_nmos w=2u l=4u
xnr3 nrd nc vss vss sg13_lv_nmos w=2u l=4u

* Units of the references and of each bit are one instance with m, so each
* group draws one mismatch sample. That overstates a bit's error by the root of
* its unit count, and keeps the column benches to a few dozen devices here.

* pmos reference, 67 units for 1 uA
xpref pref pgate vdd vdd sg13_lv_pmos w=1u l=5u m=67

* nmos reference, 50 units for 0.75 uA
xnref nref ngate vss vss sg13_lv_nmos w=0.5u l=10u m=50

* bit 0
xps0 dp0 pgate vdd vdd sg13_lv_pmos w=1u l=5u
xns0 dn0 ngate vss vss sg13_lv_nmos w=0.5u l=10u
xswp0 out swp0 dp0 vdd sg13_lv_pmos w=0.5u l=0.5u
xswn0 out swn0 dn0 vss sg13_lv_nmos w=0.5u l=0.5u

* bit 1
xps1 dp1 pgate vdd vdd sg13_lv_pmos w=1u l=5u m=2
xns1 dn1 ngate vss vss sg13_lv_nmos w=0.5u l=10u m=2
xswp1 out swp1 dp1 vdd sg13_lv_pmos w=0.5u l=0.5u
xswn1 out swn1 dn1 vss sg13_lv_nmos w=0.5u l=0.5u

* bit 2
xps2 dp2 pgate vdd vdd sg13_lv_pmos w=1u l=5u m=4
xns2 dn2 ngate vss vss sg13_lv_nmos w=0.5u l=10u m=4
xswp2 out swp2 dp2 vdd sg13_lv_pmos w=0.5u l=0.5u
xswn2 out swn2 dn2 vss sg13_lv_nmos w=0.5u l=0.5u

* bit 3
xps3 dp3 pgate vdd vdd sg13_lv_pmos w=1u l=5u m=8
xns3 dn3 ngate vss vss sg13_lv_nmos w=0.5u l=10u m=8
xswp3 out swp3 dp3 vdd sg13_lv_pmos w=0.5u l=0.5u
xswn3 out swn3 dn3 vss sg13_lv_nmos w=0.5u l=0.5u

* bit 4
xps4 dp4 pgate vdd vdd sg13_lv_pmos w=1u l=5u m=16
xns4 dn4 ngate vss vss sg13_lv_nmos w=0.5u l=10u m=16
xswp4 out swp4 dp4 vdd sg13_lv_pmos w=0.5u l=0.5u
xswn4 out swn4 dn4 vss sg13_lv_nmos w=0.5u l=0.5u

* bit 5
xps5 dp5 pgate vdd vdd sg13_lv_pmos w=1u l=5u m=32
xns5 dn5 ngate vss vss sg13_lv_nmos w=0.5u l=10u m=32
xswp5 out swp5 dp5 vdd sg13_lv_pmos w=0.5u l=0.5u
xswn5 out swn5 dn5 vss sg13_lv_nmos w=0.5u l=0.5u

* Close each diode through a switch on its drain and park its gate line at the far rail
* while down. The diode then pulls its line in hard on wake instead of slewing it on the
* reference current, and the switch carries no current once settled.
xsa idac pd pa vdd sg13_lv_pmos w=1u l=0.13u
xsp pref pd pgate vdd sg13_lv_pmos w=1u l=0.13u
xsn nref pdb ngate vss sg13_lv_nmos w=1u l=0.13u
xsc ncd pdb nc vss sg13_lv_nmos w=1u l=0.13u
xcpa pa pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xcpg pgate pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xcng ngate pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcnc nc pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* break the reference feeds while down
xbn pnd pd nref vdd sg13_lv_pmos w=1u l=0.13u
xbc pcd pd ncd vdd sg13_lv_pmos w=1u l=0.13u
xbp nrd pdb pref vss sg13_lv_nmos w=1u l=0.13u

* wire loads
cwpg pgate vss 20f
cwng ngate vss 20f
cwpa pa vss 5f
cwnc nc vss 3f
cwout out vss 10f
.ends dac
