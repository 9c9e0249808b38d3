* trim dac
.subckt dac vdd vss out code0 code1 code2 code3 code4 code5 code6 pd pdb

* sign
xsignb signb code6 vdd vss sg13g2_inv_1

* reference, I = Vgs(xsen) / R(xrref), 2.84 uA at tt
* The sensor sits in strong inversion near its zero-temperature point, so that its
* Vgs falls with temperature and process about as the rppd resistors do.
* three resistors in parallel, so that the reference runs at three times the array current
xrrefa nb vss vss rppd w=0.5u l=24u b=27
xrrefb nb vss vss rppd w=0.5u l=24u b=27
xrrefc nb vss vss rppd w=0.5u l=24u b=27
* 18 um2 for low flicker at the W/L of the zero-temperature point
* A larger sensor loads nb enough to make the reference loop ring (2 um x 16 um oscillates).
xsen na nb vss vss sg13_lv_nmos w=1.5u l=12u
* wide follower so that it keeps conducting with little drain room at ss_cold
xfol pg na nb vss sg13_lv_nmos w=12u l=0.5u
* The sensor's load is a resistor, not a copy of the reference, so there is no
* positive loop to amplify the mirror noise and no zero-current state to start from.
xbon bt pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrb bt na vss rhigh w=0.5u l=20u b=19

* pmos replica
* Three times the array in units and current, with a third of its degeneration, so
* that the replica's noise is a third of the array's in power and the gate line is
* driven three times harder.
* xpon stands in for the array's enable switch, so that both see the same drop
xpon tc vss vdd vdd sg13_lv_pmos w=6u l=0.5u
xrca tc sc vss rppd w=0.5u l=24u b=18
xrcb tc sc vss rppd w=0.5u l=24u b=18
xrcc tc sc vss rppd w=0.5u l=24u b=18
xdia pg pg sc vdd sg13_lv_pmos w=28.35u l=2u ng=189

* nmos line
* copy of the pmos replica into a replica of the nmos array, both at three times the array
* xcon matches xpon, so that the copy carries exactly the replica's current
xcon te vss vdd vdd sg13_lv_pmos w=6u l=0.5u
xrea te se vss rppd w=0.5u l=24u b=18
xreb te se vss rppd w=0.5u l=24u b=18
xrec te se vss rppd w=0.5u l=24u b=18
xcopy ng pg se vdd sg13_lv_pmos w=28.35u l=2u ng=189
xndia ng ng snd vss sg13_lv_nmos w=28.35u l=2u ng=189
xrnda snd tnd vss rppd w=0.5u l=24u b=18
xrndb snd tnd vss rppd w=0.5u l=24u b=18
xrndc snd tnd vss rppd w=0.5u l=24u b=18
* stands in for the array's enable switch xnen
xnon tnd vdd vss vss sg13_lv_nmos w=6u l=0.5u

* power-down clamps, minimum length for a fast release
xppg pg pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
xpna na pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xpng ng pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* pmos array, sources into col for positive codes
* Every unit conducts into col or into the dump, so the shared degeneration carries a
* constant current. Units are fingers of one 0.15 um x 2 um unit, so the bits scale
* exactly with the replica despite the narrow-width effect, and 2 um halves the
* flicker of 1 um units. The 237 kOhm degeneration drops 0.22 V, which ss_cold leaves
* room for.
* For negative codes the array is cut off at its source and its source node is held
* low, so that its units neither load pg nor leak into col.
xpen tp code6 vdd vdd sg13_lv_pmos w=2u l=0.5u
xpoff sp code6 vss vss sg13_lv_nmos w=0.3u l=0.5u
xrp tp sp vss rppd w=0.5u l=24u b=18
xpu0 pbit0 pg sp vdd sg13_lv_pmos w=0.15u l=2u ng=1
xpu1 pbit1 pg sp vdd sg13_lv_pmos w=0.3u l=2u ng=2
xpu2 pbit2 pg sp vdd sg13_lv_pmos w=0.6u l=2u ng=4
xpu3 pbit3 pg sp vdd sg13_lv_pmos w=1.2u l=2u ng=8
xpu4 pbit4 pg sp vdd sg13_lv_pmos w=2.4u l=2u ng=16
xpu5 pbit5 pg sp vdd sg13_lv_pmos w=4.8u l=2u ng=32

* pmos steering
* Col path is two nmos in series, gated by the bit and by signb, which pass 0.45 V
* with their gates at vdd. Two off devices in series keep the leakage into col at
* ff_hot well below an lsb. The dump pmos holds an idle unit's drain near 0.45 V too.
* 0.3 um x 0.5 um switches, a few mV of drop at the largest bit
xpcb0 pmid0 code0 pbit0 vss sg13_lv_nmos w=0.3u l=0.5u
xpcb1 pmid1 code1 pbit1 vss sg13_lv_nmos w=0.3u l=0.5u
xpcb2 pmid2 code2 pbit2 vss sg13_lv_nmos w=0.3u l=0.5u
xpcb3 pmid3 code3 pbit3 vss sg13_lv_nmos w=0.3u l=0.5u
xpcb4 pmid4 code4 pbit4 vss sg13_lv_nmos w=0.3u l=0.5u
xpcb5 pmid5 code5 pbit5 vss sg13_lv_nmos w=0.3u l=0.5u
xpcs0 out signb pmid0 vss sg13_lv_nmos w=0.3u l=0.5u
xpcs1 out signb pmid1 vss sg13_lv_nmos w=0.3u l=0.5u
xpcs2 out signb pmid2 vss sg13_lv_nmos w=0.3u l=0.5u
xpcs3 out signb pmid3 vss sg13_lv_nmos w=0.3u l=0.5u
xpcs4 out signb pmid4 vss sg13_lv_nmos w=0.3u l=0.5u
xpcs5 out signb pmid5 vss sg13_lv_nmos w=0.3u l=0.5u
xpd0 vss code0 pbit0 vdd sg13_lv_pmos w=0.3u l=0.5u
xpd1 vss code1 pbit1 vdd sg13_lv_pmos w=0.3u l=0.5u
xpd2 vss code2 pbit2 vdd sg13_lv_pmos w=0.3u l=0.5u
xpd3 vss code3 pbit3 vdd sg13_lv_pmos w=0.3u l=0.5u
xpd4 vss code4 pbit4 vdd sg13_lv_pmos w=0.3u l=0.5u
xpd5 vss code5 pbit5 vdd sg13_lv_pmos w=0.3u l=0.5u

* nmos array, draws from col for negative codes
* For positive codes the array is cut off at its source and its source node is held
* high. With a floating source the units pulled their drains low, and the current
* into col then drifted by 1.5 nA within a read at ff_hot.
xnen tn code6 vss vss sg13_lv_nmos w=2u l=0.5u
xnoff sn code6 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xrn sn tn vss rppd w=0.5u l=24u b=18
xnu0 nbit0 ng sn vss sg13_lv_nmos w=0.15u l=2u ng=1
xnu1 nbit1 ng sn vss sg13_lv_nmos w=0.3u l=2u ng=2
xnu2 nbit2 ng sn vss sg13_lv_nmos w=0.6u l=2u ng=4
xnu3 nbit3 ng sn vss sg13_lv_nmos w=1.2u l=2u ng=8
xnu4 nbit4 ng sn vss sg13_lv_nmos w=2.4u l=2u ng=16
xnu5 nbit5 ng sn vss sg13_lv_nmos w=4.8u l=2u ng=32

* nmos steering
* Col path is two nmos in series, gated by the bit and by code6. The dump pmos
* takes an idle unit's drain to vdd.
xncb0 nmid0 code0 nbit0 vss sg13_lv_nmos w=0.3u l=0.5u
xncb1 nmid1 code1 nbit1 vss sg13_lv_nmos w=0.3u l=0.5u
xncb2 nmid2 code2 nbit2 vss sg13_lv_nmos w=0.3u l=0.5u
xncb3 nmid3 code3 nbit3 vss sg13_lv_nmos w=0.3u l=0.5u
xncb4 nmid4 code4 nbit4 vss sg13_lv_nmos w=0.3u l=0.5u
xncb5 nmid5 code5 nbit5 vss sg13_lv_nmos w=0.3u l=0.5u
xncs0 out code6 nmid0 vss sg13_lv_nmos w=0.3u l=0.5u
xncs1 out code6 nmid1 vss sg13_lv_nmos w=0.3u l=0.5u
xncs2 out code6 nmid2 vss sg13_lv_nmos w=0.3u l=0.5u
xncs3 out code6 nmid3 vss sg13_lv_nmos w=0.3u l=0.5u
xncs4 out code6 nmid4 vss sg13_lv_nmos w=0.3u l=0.5u
xncs5 out code6 nmid5 vss sg13_lv_nmos w=0.3u l=0.5u
xnd0 vdd code0 nbit0 vdd sg13_lv_pmos w=0.3u l=0.5u
xnd1 vdd code1 nbit1 vdd sg13_lv_pmos w=0.3u l=0.5u
xnd2 vdd code2 nbit2 vdd sg13_lv_pmos w=0.3u l=0.5u
xnd3 vdd code3 nbit3 vdd sg13_lv_pmos w=0.3u l=0.5u
xnd4 vdd code4 nbit4 vdd sg13_lv_pmos w=0.3u l=0.5u
xnd5 vdd code5 nbit5 vdd sg13_lv_pmos w=0.3u l=0.5u

* wire loads
cwpg pg vss 20f
cwng ng vss 20f
cwnb nb vss 5f
cwout out vss 10f
.ends dac
