* switch gate drivers

.subckt drivers vdd vss pd_in rst_in clamp_in sel_in chop_in pd pdb rst rstb clamp sel selb chop chopb

* power-down pair, a few pF of switch gates each
* pdb takes one extra small inverter, so the two edges land within a gate delay
xpd_stage pd_inv pd_in vdd vss sg13g2_inv_4
xpd pd pd_inv vdd vss sg13g2_inv_16
xpdb_stage pdb_pre pd_inv vdd vss sg13g2_inv_4
xpdb pdb pdb_pre vdd vss sg13g2_inv_16

* reset pair, one 10 um transmission gate
xrst_stage rst_inv rst_in vdd vss sg13g2_inv_1
xrst rst rst_inv vdd vss sg13g2_inv_2
xrstb_stage rstb_pre rst_inv vdd vss sg13g2_inv_1
xrstb rstb rstb_pre vdd vss sg13g2_inv_2

* clamp, one nmos
xclamp clamp clamp_in vdd vss sg13g2_buf_1

* row select pair, the blind gate and one row gate
xsel_stage sel_inv sel_in vdd vss sg13g2_inv_1
xsel sel sel_inv vdd vss sg13g2_inv_2
xselb_stage selb_pre sel_inv vdd vss sg13g2_inv_1
xselb selb selb_pre vdd vss sg13g2_inv_2

* chopper pair, eight switch gates a side in the ota
* chopb takes one extra inverter, as pdb does, so the two edges land within a gate delay
xchop_stage chop_inv chop_in vdd vss sg13g2_inv_2
xchop chop chop_inv vdd vss sg13g2_inv_4
xchopb_stage chopb_pre chop_inv vdd vss sg13g2_inv_2
xchopb chopb chopb_pre vdd vss sg13g2_inv_4

* wire loads
cw_pd pd vss 10f
cw_pdb pdb vss 10f
cw_rst rst vss 5f
cw_rstb rstb vss 5f
cw_clamp clamp vss 5f
cw_sel sel vss 10f
cw_selb selb vss 10f
cw_chop chop vss 10f
cw_chopb chopb vss 10f
.ends drivers
