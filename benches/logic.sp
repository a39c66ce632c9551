* bench clock and enable, and the calibration logic through d_cosim
.include clock.sp

actrl_in [clk en gain1 gain0 cmp_q] [clk_d en_d gain1_d gain0_d cmp_q_d] ctrl_in
actrl [clk_d en_d gain1_d gain0_d cmp_q_d]
+ [d6_d d5_d d4_d d3_d d2_d d1_d d0_d cal_d cmp_clk_d sel12_d sel3_d done_d] ctrl
actrl_out [d6_d d5_d d4_d d3_d d2_d d1_d d0_d cal_d cmp_clk_d sel12_d sel3_d done_d]
+ [d6 d5 d4 d3 d2 d1 d0 cal cmp_clk sel12 sel3 done] ctrl_out
.model ctrl d_cosim simulation="$ROOT/build/cosim/lofcal_ctrl_cosim.so"
