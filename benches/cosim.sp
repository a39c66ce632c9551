lofcal_ctrl in d_cosim with a comparator stand-in

.param offset_lsb = 37.3
.param expected_code = 37

.options klu
vdd vdd 0 {vdd}

.include logic.sp

* gain 0, 1, 2, 3, 1, 0 after calibration, a step every 5 us
* The step from 1 to 2 moves gain0 before and gain1 after the rising edge at
* 27.5 us, so the synchronizer sees 00 for one sample and must not take it.
vgain1 gain1 0 pwl(0 0 27.55u 0 27.552u {vdd} 37.3u {vdd} 37.302u 0)
vgain0 gain0 0 pwl(0 0 22.3u 0 22.302u {vdd} 27.45u {vdd} 27.452u 0
+ 32.3u 0 32.302u {vdd} 42.3u {vdd} 42.302u 0)


* kit inverters after the bridges
xinv6 d6 0 0 vdd vdd d6_b sky130_fd_sc_hd__inv_1
xinv5 d5 0 0 vdd vdd d5_b sky130_fd_sc_hd__inv_1
xinv4 d4 0 0 vdd vdd d4_b sky130_fd_sc_hd__inv_1
xinv3 d3 0 0 vdd vdd d3_b sky130_fd_sc_hd__inv_1
xinv2 d2 0 0 vdd vdd d2_b sky130_fd_sc_hd__inv_1
xinv1 d1 0 0 vdd vdd d1_b sky130_fd_sc_hd__inv_1
xinv0 d0 0 0 vdd vdd d0_b sky130_fd_sc_hd__inv_1
xinvcal cal 0 0 vdd vdd cal_b sky130_fd_sc_hd__inv_1
xinvclk cmp_clk 0 0 vdd vdd cmp_clk_b sky130_fd_sc_hd__inv_1
xinv12 sel12 0 0 vdd vdd sel12_b sky130_fd_sc_hd__inv_1
xinv3s sel3 0 0 vdd vdd sel3_b sky130_fd_sc_hd__inv_1

* wire loads
c6 d6_b 0 10f
c5 d5_b 0 10f
c4 d4_b 0 10f
c3 d3_b 0 10f
c2 d2_b 0 10f
c1 d1_b 0 10f
c0 d0_b 0 10f
ccal cal_b 0 10f
cclk cmp_clk_b 0 10f
c12 sel12_b 0 10f
c3s sel3_b 0 10f

* comparator stand-in
* The output is positive while the code read back after the inverters is
* below the offset. Its sign is latched on the rising strobe like the real
* comparator, so cmp_q holds between strobes.
bcode_b code_b 0 v = (64*({vdd}-v(d6_b)) + 32*({vdd}-v(d5_b)) + 16*({vdd}-v(d4_b))
+ + 8*({vdd}-v(d3_b)) + 4*({vdd}-v(d2_b)) + 2*({vdd}-v(d1_b)) + ({vdd}-v(d0_b))) / {vdd}
bsign sign 0 v = {vdd}/2 * (1 + tanh(20*({offset_lsb} - v(code_b))))
astand_in [sign cmp_clk_b] [sign_d strobe_b_d] ctrl_in
astand_inv strobe_b_d strobe_d stand_inv
astand_ff sign_d strobe_d null null q_d q_b_d stand_ff
astand_out [q_d] [cmp_q] ctrl_out
.model stand_inv d_inverter
.model stand_ff d_dff

* code at the logic outputs
bcode code 0 v = (64*v(d6) + 32*v(d5) + 16*v(d4) + 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0)) / {vdd}

.tran 5n 48u
.csparam half = {vdd/2}
.csparam expected_code = {expected_code}

.control
save v(en) v(done) v(cal) v(code) v(sel12) v(sel3)
run

meas tran t_en when v(en)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
let cal_done_us = (t_done - t_en) * 1e6
meas tran code_done find v(code) at=21u
let final_code = floor(code_done + 0.5)
let cosim_code_error = final_code - expected_code

* 30 dB held during the search, then 18, 6, 6, 18 and 30 dB
* The selects follow gain about 3.5 us late (synchronizer and agreement).
meas tran sel12_search min v(sel12) from=3u to=18u
meas tran sel3_search min v(sel3) from=3u to=18u
meas tran cal_after find v(cal) at=21u
meas tran sel12_low max v(sel12) from=26u to=45u
meas tran sel3_high min v(sel3) from=26u to=27.4u
meas tran sel3_low max v(sel3) from=32u to=40u
meas tran sel3_back find v(sel3) at=42.2u
meas tran sel12_end find v(sel12) at=47.5u
meas tran sel3_end find v(sel3) at=47.5u
let gain_select_errors = (sel12_search lt half) + (sel3_search lt half)
+ + (cal_after gt half) + (sel12_low gt half) + (sel3_high lt half)
+ + (sel3_low gt half) + (sel3_back lt half) + (sel12_end lt half)
+ + (sel3_end lt half)

print final_code cal_done_us cosim_code_error gain_select_errors
.endc

.end
