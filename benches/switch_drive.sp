a1_switch_drive dead times

vdd vdd 0 {vdd}
vcm vcm 0 0.5

* select inputs with 2 ns edges
vsel12 sel12 0 pwl(0 0 20n 0 22n {vdd} 120n {vdd} 122n 0)
vsel3 sel3 0 pwl(0 0 60n 0 62n {vdd} 160n {vdd} 162n 0)

xdrive vdd 0 sel12 sel3 ser12 shu12 ser3 shu3 a1_switch_drive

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

.tran 10p 200n
.csparam half = {vdd/2}

.control
save v(ser12) v(shu12) v(ser3) v(shu3)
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

* highest gate voltage at which both switches of a pair are driven at once
let both12 = (v(ser12) + v(shu12) - abs(v(ser12) - v(shu12))) / 2
let both3 = (v(ser3) + v(shu3) - abs(v(ser3) - v(shu3))) / 2
let overlap_mv = 1000 * max(vecmax(both12), vecmax(both3))
print dead_rise_ns dead_fall_ns overlap_mv
.endc

.end
