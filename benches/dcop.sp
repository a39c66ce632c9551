channel operating point
.include probed.sp
.include frame_static.sp
vdd vdd 0 {vdd}
ven en 0 {vdd}

.control
op
let sum_cm = (v(xchan.xpath.sp) + v(xchan.xpath.sn))/2
let sum_dm_mv = (v(xchan.xpath.sp) - v(xchan.xpath.sn))*1e3
let o1_cm = (v(xchan.xpath.xtt.o1p) + v(xchan.xpath.xtt.o1n))/2
let out_cm = (v(outp) + v(outn))/2
let out_dm_mv = (v(outp) - v(outn))*1e3
let load_b = v(xchan.xpath.xload.b)
let load_a = v(xchan.xpath.xload.xcmfb.a)
let load_t = v(xchan.xpath.xload.xcmfb.t)
let vbp = v(xchan.vbp)
let s12 = v(xchan.xpath.xa1.s12)
let idd_ma = -i(vdd)*1e3
let isum_p_ua = @v.xchan.xpath.xload.vprobep[i]*1e6
print sum_cm sum_dm_mv o1_cm out_cm out_dm_mv load_a load_b load_t vbp s12 idd_ma isum_p_ua
.endc
.end
