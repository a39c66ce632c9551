channel gain, gain steps and attenuation at 5 MHz
.include levels.sp
.include frame_static.sp
vdd vdd 0 {vdd}
ven en 0 {vdd}
* KLU solves each operating point in about a third of the time, with the same figures
.options klu

.control
set wr_singlescale
set wr_vecnames

* DC gain with a known sign: +1 mV in must give about +32 mV out
dc vd -1e-3 1e-3 2e-3
let vout = v(outp) - v(outn)
let dc_gain = (vout[1] - vout[0])/2e-3
print dc_gain

ac dec 20 1e3 10e6
let g = db(v(outp) - v(outn))
meas ac g30 find g at=10e3
wrdata gain_30.data g
meas ac g30_5mhz find g at=5e6
meas ac f3db_30 when g=g30-3 fall=1
let atten_5mhz_db = g30 - g30_5mhz
let f3db_mhz = f3db_30/1e6
print atten_5mhz_db f3db_mhz
set max_gain = $curplot

* the selects are static sources, so alter needs no reset
alter vsel12 dc = 0
ac dec 20 1e3 10e6
let g = db(v(outp) - v(outn))
meas ac g18 find g at=10e3
wrdata gain_18.data g
set mid_gain = $curplot

alter vsel3 dc = 0
ac dec 20 1e3 10e6
let g = db(v(outp) - v(outn))
meas ac g6 find g at=10e3
wrdata gain_6.data g

let step1_db = {$max_gain}.g30 - {$mid_gain}.g18
let step2_db = {$mid_gain}.g18 - g6
let gain_max_db = {$max_gain}.g30
print gain_max_db step1_db step2_db
.endc
.end
