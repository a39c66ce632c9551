* bench clock and enable, and the pair's calibration logic through d_cosim
.include clock.sp

actrl_in [clk en gain1 gain0 cmp_q_i cmp_q_q] [clk_d en_d gain1_d gain0_d cmp_qi_d cmp_qq_d] ctrl_in
actrl [clk_d en_d gain1_d gain0_d cmp_qi_d cmp_qq_d]
+ [di6_d di5_d di4_d di3_d di2_d di1_d di0_d dq6_d dq5_d dq4_d dq3_d dq2_d dq1_d dq0_d
+ cal_d cmp_clk_d sel12_d sel3_d done_d] ctrl
actrl_out [di6_d di5_d di4_d di3_d di2_d di1_d di0_d dq6_d dq5_d dq4_d dq3_d dq2_d dq1_d dq0_d
+ cal_d cmp_clk_d sel12_d sel3_d done_d]
+ [di6 di5 di4 di3 di2 di1 di0 dq6 dq5 dq4 dq3 dq2 dq1 dq0 cal cmp_clk sel12 sel3 done] ctrl_out
.model ctrl d_cosim simulation="$ROOT/build/cosim/lofcal_iq_ctrl_cosim.so"
