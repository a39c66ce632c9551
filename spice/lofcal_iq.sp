* lofcal_baseband I/Q pair: one bias, an I and a Q signal path
.subckt lofcal_iq vdd vss en vcm inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q sel12 sel3
+ di0 di1 di2 di3 di4 di5 di6 dq0 dq1 dq2 dq3 dq4 dq5 dq6 cal cmp_clk cmp_q_i cmp_q_q

* One bias for both channels, so its own mismatch moves both gains alike. vbp feeds both A1
* cores' tails, and each channel has its own current outputs.
xbias vdd vss en vbp ib_op1_i ib_op2_i ib_cm_i ib_dac_i ib_op1_q ib_op2_q ib_cm_q ib_dac_q lofcal_bias

xpath_i vdd vss vbp ib_op1_i ib_op2_i ib_cm_i ib_dac_i inp_i inn_i vcm outp_i outn_i sel12 sel3
+ di0 di1 di2 di3 di4 di5 di6 cal cmp_clk cmp_q_i lofcal_path
xpath_q vdd vss vbp ib_op1_q ib_op2_q ib_cm_q ib_dac_q inp_q inn_q vcm outp_q outn_q sel12 sel3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 cal cmp_clk cmp_q_q lofcal_path

* estimated wire loads, vbp reaching both cores
cw_vbp vbp vss 100f
cw_ib_op1_i ib_op1_i vss 50f
cw_ib_op2_i ib_op2_i vss 50f
cw_ib_cm_i ib_cm_i vss 50f
cw_ib_dac_i ib_dac_i vss 50f
cw_ib_op1_q ib_op1_q vss 50f
cw_ib_op2_q ib_op2_q vss 50f
cw_ib_cm_q ib_cm_q vss 50f
cw_ib_dac_q ib_dac_q vss 50f
.ends lofcal_iq
