* one channel's signal path, biased from outside
.subckt lofcal_path vdd vss vbp ib_op1 ib_op2 ib_cm ib_dac inp inn vcm outp outn sel12 sel3 d0 d1 d2 d3 d4 d5 d6 cal cmp_clk cmp_q

* RC pole
xpole inp inn pp pn vss rc_pole

xa1 vdd vss vbp pp pn vcm ser12 shu12 ser3 shu3 sp sn a1_core
xdrive vdd vss vcm sel12_b sel3_b ser12 shu12 ser3 shu3 a1_switch_drive
xload vdd vss vcm ib_cm sp sn a1_load
xdac vdd vss ib_dac d0_b d1_b d2_b d3_b d4_b d5_b d6_b cal_b sn sp trim_dac
xtt vdd vss ib_op1 ib_op2 vcm sp sn outp outn tow_thomas
xcmp vdd vss cmp_clk_b outp outn cmp_q comparator

* logic inputs: two kit inverters each before any switch
xid0a d0 vss vss vdd vdd d0_i sky130_fd_sc_hd__inv_1
xid0b d0_i vss vss vdd vdd d0_b sky130_fd_sc_hd__inv_2
xid1a d1 vss vss vdd vdd d1_i sky130_fd_sc_hd__inv_1
xid1b d1_i vss vss vdd vdd d1_b sky130_fd_sc_hd__inv_2
xid2a d2 vss vss vdd vdd d2_i sky130_fd_sc_hd__inv_1
xid2b d2_i vss vss vdd vdd d2_b sky130_fd_sc_hd__inv_2
xid3a d3 vss vss vdd vdd d3_i sky130_fd_sc_hd__inv_1
xid3b d3_i vss vss vdd vdd d3_b sky130_fd_sc_hd__inv_2
xid4a d4 vss vss vdd vdd d4_i sky130_fd_sc_hd__inv_1
xid4b d4_i vss vss vdd vdd d4_b sky130_fd_sc_hd__inv_2
xid5a d5 vss vss vdd vdd d5_i sky130_fd_sc_hd__inv_1
xid5b d5_i vss vss vdd vdd d5_b sky130_fd_sc_hd__inv_2
xid6a d6 vss vss vdd vdd d6_i sky130_fd_sc_hd__inv_1
xid6b d6_i vss vss vdd vdd d6_b sky130_fd_sc_hd__inv_2
xicala cal vss vss vdd vdd cal_i sky130_fd_sc_hd__inv_1
xicalb cal_i vss vss vdd vdd cal_b sky130_fd_sc_hd__inv_2
xisel12a sel12 vss vss vdd vdd sel12_i sky130_fd_sc_hd__inv_1
xisel12b sel12_i vss vss vdd vdd sel12_b sky130_fd_sc_hd__inv_2
xisel3a sel3 vss vss vdd vdd sel3_i sky130_fd_sc_hd__inv_1
xisel3b sel3_i vss vss vdd vdd sel3_b sky130_fd_sc_hd__inv_2
xicmp_clka cmp_clk vss vss vdd vdd cmp_clk_i sky130_fd_sc_hd__inv_1
xicmp_clkb cmp_clk_i vss vss vdd vdd cmp_clk_b sky130_fd_sc_hd__inv_2

* estimated wire loads
cw_pp pp vss 10f
cw_pn pn vss 10f
cw_sp sp vss 10f
cw_sn sn vss 10f
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_ser12 ser12 vss 10f
cw_shu12 shu12 vss 10f
cw_ser3 ser3 vss 10f
cw_shu3 shu3 vss 10f
cw_cmp_q cmp_q vss 10f
cw_d0_b d0_b vss 10f
cw_d1_b d1_b vss 10f
cw_d2_b d2_b vss 10f
cw_d3_b d3_b vss 10f
cw_d4_b d4_b vss 10f
cw_d5_b d5_b vss 10f
cw_d6_b d6_b vss 10f
cw_cal_b cal_b vss 10f
cw_sel12_b sel12_b vss 10f
cw_sel3_b sel3_b vss 10f
cw_cmp_clk_b cmp_clk_b vss 10f
cw_vcm vcm vss 50f
.ends lofcal_path
