* lofcal_baseband channel: one bias and one signal path
.subckt lofcal_channel vdd vss en inp inn vcm outp outn sel12 sel3 d0 d1 d2 d3 d4 d5 d6 cal cmp_clk cmp_q

* the Q channel's bias outputs stay open, so they carry no current
xbias vdd vss en vbp ib_op1 ib_op2 ib_cm ib_dac ib_op1_q ib_op2_q ib_cm_q ib_dac_q lofcal_bias
xpath vdd vss vbp ib_op1 ib_op2 ib_cm ib_dac inp inn vcm outp outn sel12 sel3 d0 d1 d2 d3 d4 d5 d6 cal cmp_clk cmp_q
+ lofcal_path

* estimated wire loads
cw_vbp vbp vss 50f
cw_ib_op1 ib_op1 vss 50f
cw_ib_op2 ib_op2 vss 50f
cw_ib_cm ib_cm vss 50f
cw_ib_dac ib_dac vss 50f
.ends lofcal_channel
