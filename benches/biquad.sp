biquad alone, differential current drive from A1
.options klu

* reference current follows the lofcal_bias spread over the corners
.param iref = {vdd < 1.7 ? 7.8u : (vdd > 1.9 ? 13u : 10u)}

vdd vdd 0 {vdd}
vcm vcm 0 0.5
iib1 ib1 0 {iref}
iib2 ib2 0 {iref}

* DUT: biquad, A1 output (100k and 5p per side) and the output load
* op-amp leaves from their schematics where a configuration does not list them
.include spice/opamp_main.sp
.include spice/opamp_cmfb.sp
.include spice/opamp_fd.sp
.include spice/tow_thomas.sp
xdut vdd 0 ib1 ib2 vcm sp sn outp outn tow_thomas
ra1p sp vcm 100k
ra1n sn vcm 100k
ca1p sp 0 5p
ca1n sn 0 5p
clp outp 0 1p
cln outn 0 1p

* A1 drain currents: I_p into sp, I_n into sn, half of the differential step each
* 10 uA settles at 1 us, 60 uA clips the output at 5 us and the opposite sign at 9 us,
* then the drive returns to 10 uA at 13 us and the output must come back.
iap vcm sp dc 0 ac 0.5 180 pwl(0 0 1u 0 1.01u -5u 5u -5u 5.01u -30u 9u -30u 9.01u 30u 13u 30u 13.01u -5u)
ian vcm sn dc 0 ac 0.5 pwl(0 0 1u 0 1.01u 5u 5u 5u 5.01u 30u 9u 30u 9.01u -30u 13u -30u 13.01u 5u)

.control
save outp outn

* transresistance, f(-3 dB) and Q
ac dec 100 1k 100meg
let rt = (v(outp) - v(outn)) / 1
let rt_mag = mag(rt)
let rt_ph = 180 / pi * cph(rt)
meas ac rt_dc find rt_mag at=1k
meas ac f0 when rt_ph=-90
meas ac rt_f0 find rt_mag at=f0
let biquad_rt_kohm = rt_dc / 1e3
let rt_3db = rt_dc / sqrt(2)
meas ac f3db when rt_mag=rt_3db fall=last
let biquad_f3db_mhz = f3db / 1e6
let biquad_f0_mhz = f0 / 1e6
let biquad_q = rt_f0 / rt_dc
print biquad_rt_kohm biquad_f0_mhz biquad_f3db_mhz biquad_q

* step, clip and recovery
tran 2n 17u 0 5n
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn)) / 2
meas tran step_v find vd at=4.9u
meas tran step_peak max vd from=1u to=4.9u
let step_overshoot_pct = 100 * (step_peak / step_v - 1)
let band_hi = 1.01 * step_v
let band_lo = 0.99 * step_v
meas tran t_hi when vd=band_hi fall=last from=1u to=4.9u
meas tran t_lo when vd=band_lo rise=last from=1u to=4.9u
let step_settle_ns = (max(t_hi, t_lo) - 1u) * 1e9
meas tran clip_pos_v find vd at=8.9u
meas tran clip_neg_v find vd at=12.9u
meas tran clip_vcm_max max vc from=5u to=13u
meas tran clip_vcm_min min vc from=5u to=13u
meas tran recover_v find vd at=16.9u
let recover_err_mv = 1e3 * (recover_v - step_v)
print step_v step_overshoot_pct step_settle_ns clip_pos_v clip_neg_v recover_err_mv
.endc
.end
