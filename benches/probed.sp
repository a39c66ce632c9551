* Bench copies of the product levels with loop probes: 0 V sources and 0 A
* current sources, all quiet until a bench alters their acmag. A bench that
* breaks or drives a loop includes this file in place of levels.sp.
* tests/test_levels.py holds each copy equal to its level in spice/ apart from the probes.

.subckt opamp_fd vdd vss ib vcm inp inn outp outn
xmain vdd vss ib vcmfb inp inn drvp drvn opamp_main
xcmfb vdd vss ib vcm outp outn vcmfb opamp_cmfb

* CMFB loop probes, between the main amplifier's outputs and the pins where the CMFB senses
vprobep outp drvp 0
vproben outn drvn 0

* wire load between the leaves
cwcmfb vcmfb vss 10f
.ends opamp_fd

.subckt a1_load vdd vss vcm ib_cm outp outn
xsink vss b drvp drvn a1_sink
xcmfb vdd vss vcm ib_cm outp outn b a1_cmfb

* common-mode loop probes, between the sinks and the pins where the sense pair looks
vprobep outp drvp 0
vproben outn drvn 0

* wire load between the leaves
cwb b vss 10f
.ends a1_load

.subckt tow_thomas vdd vss ib1 ib2 vcm sp sn outp outn

* op-amps and their passives
xop1 vdd vss ib1 vcm sp sn p1p p1n opamp_fd
xop2 vdd vss ib2 vcm i2p i2n p2p p2n opamp_fd
xrc vss sp sn o1p o1n i2p i2n outp outn tow_thomas_rc

* loop probes at each op-amp output
vpr1p o1p p1p 0
vpr1n o1n p1n 0
ipr1p 0 o1p 0
ipr1n 0 o1n 0
vpr2p outp p2p 0
vpr2n outn p2n 0
ipr2p 0 outp 0
ipr2n 0 outn 0

* wire loads
cwsp sp vss 10f
cwsn sn vss 10f
cwo1p o1p vss 10f
cwo1n o1n vss 10f
cwi2p i2p vss 10f
cwi2n i2n vss 10f
cwop outp vss 10f
cwon outn vss 10f
cwcm vcm vss 50f
cwib1 ib1 vss 50f
cwib2 ib2 vss 50f
.ends tow_thomas

.subckt lofcal_path vdd vss vbp ib_op1 ib_op2 ib_cm ib_dac inp inn vcm outp outn sel12 sel3 d0 d1 d2 d3 d4 d5 d6 cal cmp_clk cmp_q

* RC pole
xpole inp inn pp pn vss rc_pole

xa1 vdd vss vbp pp pn vcm ser12 shu12 ser3 shu3 sp sn a1_core
xdrive vdd vss vcm sel12_b sel3_b ser12 shu12 ser3 shu3 a1_switch_drive
* current injection at the summing nodes, for the A1 common-mode loop and the biquad in place
iprcmp 0 sp 0
iprcmn 0 sn 0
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

* the level above, which holds the copy of lofcal_path
.include ../spice/lofcal_channel.sp
