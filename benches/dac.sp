trim DAC currents

* reference scaled with the corner, read from the supply (0.78 at ss_cold, 1.3 at ff_hot)
.param iref={vdd < 1.7 ? 7.8u : (vdd > 1.9 ? 13u : 10u)}
.param code=64 calon=0

vs vdd 0 {vdd}
iref vdd ib {iref}

* code bits, d6 is the MSB
vd0 d0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vd1 d1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vd2 d2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vd3 d3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vd4 d4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vd5 d5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vd6 d6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
vcal cal 0 {vdd*calon}

* summing nodes held at 0.5 V, sink currents read in the zero-volt sources
vcm cm 0 0.5
vmp cm outp 0
vmn cm outn 0

xdut vdd 0 ib d0 d1 d2 d3 d4 d5 d6 cal outp outn trim_dac

.control
* codes 0, 127, 63, 64, then 64 with the rounding unit on
alterparam code=0
reset
op
let tmp = i(vmp)
set ip0 = "$&tmp"
let tmp = i(vmn)
set in0 = "$&tmp"
alterparam code=127
reset
op
let tmp = i(vmp)
set ip127 = "$&tmp"
let tmp = i(vmn)
set in127 = "$&tmp"
alterparam code=63
reset
op
let tmp = i(vmp)
set ip63 = "$&tmp"
let tmp = i(vmn)
set in63 = "$&tmp"
alterparam code=64
reset
op
let tmp = i(vmp)
set ip64 = "$&tmp"
let tmp = i(vmn)
set in64 = "$&tmp"
alterparam calon=1
reset
op
let tmp = i(vmp)
set ipc = "$&tmp"
let tmp = i(vmn)
set inc = "$&tmp"
* summing nodes 0.1 V low at full scale, for headroom
alterparam calon=0
alterparam code=127
reset
alter vcm 0.4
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
