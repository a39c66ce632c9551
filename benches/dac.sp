trim DAC currents

* bias from lofcal_bias, its other outputs on diode loads
.include ../spice/lofcal_bias.sp
vs vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en vbp ib_op1 ib_op2 ib_cm ib ib_op1_q ib_op2_q ib_cm_q ib_dac_q lofcal_bias
xl1 ib_op1 ib_op1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
xl2 ib_op2 ib_op2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
xl3 ib_cm ib_cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6

* code bits (d6 is the MSB) and cal, static sources that the control block alters
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vcal cal 0 0

* summing nodes held at 0.5 V, sink currents read in the zero-volt sources
vcm cm 0 0.5
vmp cm outp 0
vmn cm outn 0

xdut vdd 0 ib d0 d1 d2 d3 d4 d5 d6 cal outp outn trim_dac

.control
* Codes 0, 127, 63, 64, then 64 with the rounding unit on, and 127 with the
* summing nodes 0.1 V low for headroom. Each code is set by altering the
* static bit sources, so the deck is expanded once.
op
let supply = v(vdd)
set supply = "$&supply"
let tmp = i(vmp)
set ip0 = "$&tmp"
let tmp = i(vmn)
set in0 = "$&tmp"

foreach bit 0 1 2 3 4 5 6
  alter vd$bit dc = $supply
end
op
let tmp = i(vmp)
set ip127 = "$&tmp"
let tmp = i(vmn)
set in127 = "$&tmp"

alter vd6 dc = 0
op
let tmp = i(vmp)
set ip63 = "$&tmp"
let tmp = i(vmn)
set in63 = "$&tmp"

foreach bit 0 1 2 3 4 5
  alter vd$bit dc = 0
end
alter vd6 dc = $supply
op
let tmp = i(vmp)
set ip64 = "$&tmp"
let tmp = i(vmn)
set in64 = "$&tmp"

alter vcal dc = $supply
op
let tmp = i(vmp)
set ipc = "$&tmp"
let tmp = i(vmn)
set inc = "$&tmp"

alter vcal dc = 0
foreach bit 0 1 2 3 4 5
  alter vd$bit dc = $supply
end
alter vcm dc = 0.4
op
let tmp = i(vmp)
set iplow = "$&tmp"
let tmp = i(vmn)
set inlow = "$&tmp"

let ip0 = $ip0
let in0 = $in0
let ip127 = $ip127
let in127 = $in127
let ip63 = $ip63
let in63 = $in63
let ip64 = $ip64
let in64 = $in64
let ipc = $ipc
let inc = $inc
let iplow = $iplow
let inlow = $inlow

let dif0 = ip0 - in0
let dif127 = ip127 - in127
let unit = (dif127 - dif0)/254
let dac_unit_na = unit*1e9
let dac_fullscale_ua = dif127*1e6
let dac_step_63_64 = ((ip64 - in64) - (ip63 - in63))/unit
let dac_cal_units = ((ip64 - in64) - (ipc - inc))/unit
let dac_cm_ua = (ip64 + in64)*1e6
let dac_low_pct = 100*((iplow - inlow)/(ip127 - in127) - 1)
print dac_low_pct dac_unit_na dac_fullscale_ua dac_step_63_64 dac_cal_units dac_cm_ua
.endc
.end
