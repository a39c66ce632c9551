lofcal_bias operating point and unit gm
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en vbp ib_op1 ib_op2 ib_cm ib_dac ib_op1_q ib_op2_q ib_cm_q ib_dac_q lofcal_bias

* loads as the blocks present them
xl1 ib_op1 ib_op1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xl2 ib_op2 ib_op2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xl3 ib_cm ib_cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xl4 ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* A1 unit replica: tail copy from vbp, gate and drain at vcm
xtail su vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xunit du g su su sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
vg g 0 0.5
vdu du 0 0.5
* R_B replica: one of the bias's four strings, each carrying one diode unit's current for four K units
.include rb_string.sp
xrb rt rb 0 rb_string
vrt rt 0 0.1
vrb rb 0 0

.op
.control
op
let iunit_ua = i(vdu)*1e6
let gm_unit_us = @m.xunit.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let rb_kohm = 0.1/i(vrb)/1e3
let gm_rb = gm_unit_us*rb_kohm*1e-3
let vbp_v = v(vbp)
let vx = v(xbias.x)
let vgn = v(xbias.gn)
let vg1 = v(xbias.g1)
let idd_ua = -i(vdd)*1e6
print iunit_ua gm_unit_us rb_kohm gm_rb vbp_v vx vgn vg1 idd_ua
.endc
.end
