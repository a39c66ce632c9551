A1 output common mode held by a1_load at the three gain settings
.include ../spice/lofcal_bias.sp
.include ../spice/a1_core.sp
.include ../spice/a1_load.sp
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcm vcm 0 0.5
xbias vdd 0 en vbp ib_op1 ib_op2 ib_cm ib_dac ib_op1_q ib_op2_q ib_cm_q ib_dac_q lofcal_bias
xl1 ib_op1 ib_op1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
xl2 ib_op2 ib_op2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
xl4 ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* selects at 30 dB; the control block alters them
vser12 ser12 0 {vdd}
vshu12 shu12 0 0
vser3 ser3 0 {vdd}
vshu3 shu3 0 0
xa1 vdd 0 vbp vcm vcm vcm ser12 shu12 ser3 shu3 sp sn a1_core
xload vdd 0 vcm ib_cm sp sn a1_load

* op-amp 1 holds its inputs together but leaves their common mode to a1_load
rdm sp sn 100

.control
op
let cm30_mv = ((v(sp) + v(sn))/2 - 0.5)*1e3
let b30 = v(xload.b)
print cm30_mv b30
set cm30 = "$&cm30_mv"
let supply = v(vdd)
set supply = "$&supply"

alter vser12 dc = 0
alter vshu12 dc = $supply
op
let cm18_mv = ((v(sp) + v(sn))/2 - 0.5)*1e3
print cm18_mv
set cm18 = "$&cm18_mv"

alter vser3 dc = 0
alter vshu3 dc = $supply
op
let cm6_mv = ((v(sp) + v(sn))/2 - 0.5)*1e3
print cm6_mv

* the deviation of largest magnitude, with its sign
let cm_dev_mv = $cm30
if abs($cm18) > abs(cm_dev_mv)
  let cm_dev_mv = $cm18
end
if abs(cm6_mv) > abs(cm_dev_mv)
  let cm_dev_mv = cm6_mv
end
print cm_dev_mv
.endc
.end
