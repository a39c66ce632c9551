A1 transconductance at the three gain settings
* The core's own bias and load, also where the core is judged alone
.include ../spice/lofcal_bias.sp
.include ../spice/a1_sink.sp
.include ../spice/a1_cmfb.sp
.include ../spice/a1_load.sp
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcm vcm 0 0.5
xbias vdd 0 en vbp ib_op1 ib_op2 ib_cm ib_dac ib_op1_q ib_op2_q ib_cm_q ib_dac_q lofcal_bias
xl1 ib_op1 ib_op1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
xl2 ib_op2 ib_op2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
xl4 ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

vd d 0 0
eip inp vcm d 0 0.5
ein inn vcm d 0 -0.5
* selects at 30 dB; the control block alters them, so the deck is expanded once
vser12 ser12 0 {vdd}
vshu12 shu12 0 0
vser3 ser3 0 {vdd}
vshu3 shu3 0 0
xa1 vdd 0 vbp inp inn vcm ser12 shu12 ser3 shu3 sp sn a1_core
xload vdd 0 vcm ib_cm sp sn a1_load
* virtual grounds of op-amp 1
vsp sp 0 0.5
vsn sn 0 0.5

.control
dc vd -1e-3 1e-3 2e-3
let gm = ((i(vsn) - i(vsp))[1] - (i(vsn) - i(vsp))[0])/2e-3
let gm_max_us = gm*1e6
let isink_ua = -i(vsp)[0]*1e6
print gm_max_us isink_ua
set max_plot = $curplot
let supply = v(vdd)[0]
set supply = "$&supply"

alter vser12 dc = 0
alter vshu12 dc = $supply
dc vd -1e-3 1e-3 2e-3
let gm = ((i(vsn) - i(vsp))[1] - (i(vsn) - i(vsp))[0])/2e-3
let gm_mid_us = gm*1e6
print gm_mid_us
set mid_plot = $curplot

alter vser3 dc = 0
alter vshu3 dc = $supply
dc vd -1e-3 1e-3 2e-3
let gm = ((i(vsn) - i(vsp))[1] - (i(vsn) - i(vsp))[0])/2e-3
let gm_min_us = gm*1e6
print gm_min_us

let step1_db = 20*log10({$max_plot}.gm_max_us/{$mid_plot}.gm_mid_us)
let step2_db = 20*log10({$mid_plot}.gm_mid_us/gm_min_us)
print step1_db step2_db
.endc
.end
