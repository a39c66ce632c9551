a1_switch_drive dead times and gain-change times

vdd vdd 0 {vdd}
vcm vcm 0 0.5

* select inputs with 2 ns edges: each pair connects, then leaves, the signal
vsel12 sel12 0 pwl(0 0 100n 0 102n {vdd} 2.1u {vdd} 2.102u 0)
vsel3 sel3 0 pwl(0 0 200n 0 202n {vdd} 2.2u {vdd} 2.202u 0)

xdrive vdd 0 vcm sel12 sel3 ser12 shu12 ser3 shu3 a1_switch_drive

* loads: two 10 um switches and the wire on each output
xl_ser12p vcm ser12 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_ser12n vcm ser12 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_shu12p vcm shu12 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_shu12n vcm shu12 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_ser3p vcm ser3 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_ser3n vcm ser3 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_shu3p vcm shu3 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl_shu3n vcm shu3 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cw_ser12 ser12 0 10f
cw_shu12 shu12 0 10f
cw_ser3 ser3 0 10f
cw_shu3 shu3 0 10f

.options klu
.tran 1n 4.2u 0 2n
.csparam half = {vdd/2}
.csparam ninety = {0.9*vdd}

.control
save v(ser12) v(shu12) v(ser3) v(shu3) vcm#branch
run

* sel rising: shunt opens, then series closes
meas tran shu12_off when v(shu12)=$&half fall=1
meas tran ser12_on when v(ser12)=$&half rise=1
meas tran shu3_off when v(shu3)=$&half fall=1
meas tran ser3_on when v(ser3)=$&half rise=1

* sel falling: series opens, then shunt closes
meas tran ser12_off when v(ser12)=$&half fall=1
meas tran shu12_on when v(shu12)=$&half rise=1
meas tran ser3_off when v(ser3)=$&half fall=1
meas tran shu3_on when v(shu3)=$&half rise=1

let rise12 = (ser12_on - shu12_off) * 1e9
let rise3 = (ser3_on - shu3_off) * 1e9
let fall12 = (shu12_on - ser12_off) * 1e9
let fall3 = (shu3_on - ser3_off) * 1e9
let dead_rise_ns = min(vecmin(rise12), vecmin(rise3))
let dead_fall_ns = min(vecmin(fall12), vecmin(fall3))

* highest gate voltage above vcm at which both switches of a pair are driven
* at once; the shunt rests at vcm, and a switch conducts from some 0.45 V above
let both12 = (v(ser12) + v(shu12) - abs(v(ser12) - v(shu12))) / 2 - 0.5
let both3 = (v(ser3) + v(shu3) - abs(v(ser3) - v(shu3))) / 2 - 0.5
let overlap_mv = 1000 * max(vecmax(both12), vecmax(both3))

* gain change times, from the select edge until the last switch is 90 % on
meas tran connected12 when v(ser12)=$&ninety rise=1
meas tran connected3 when v(ser3)=$&ninety rise=1
meas tran shunted12 when v(shu12)=$&ninety rise=1
meas tran shunted3 when v(shu3)=$&ninety rise=1
let connect_us = max(connected12 - 101n, connected3 - 201n) * 1e6
let shunt_us = max(shunted12 - 2.101u, shunted3 - 2.201u) * 1e6

* charge the drive returns to vcm over both changes of both pairs
let vcm_charge_pc = 1e12 * abs(integ(vcm#branch)[length(vcm#branch) - 1])
print dead_rise_ns dead_fall_ns overlap_mv connect_us shunt_us vcm_charge_pc
.endc

.end
