RC pole loaded by the A1 core at 30 dB, and alone
* the core's own bias and load, as on the a1 bench
.include ../spice/lofcal_bias.sp
.include ../spice/a1_sink.sp
.include ../spice/a1_cmfb.sp
.include ../spice/a1_load.sp
.include ../spice/a1_core.sp
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcm vcm 0 0.5
xbias vdd 0 en vbp ib_op1 ib_op2 ib_cm ib_dac ib_op1_q ib_op2_q ib_cm_q ib_dac_q lofcal_bias
xl1 ib_op1 ib_op1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
xl2 ib_op2 ib_op2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
xl4 ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* differential drive through the 200 Ohm source a side
vip sp_src vcm dc 0 ac 0.5
vin sn_src vcm dc 0 ac 0.5 180
rsp sp_src inp 200
rsn sn_src inn 200

* DUT into the core at 30 dB, whose outputs sit on op-amp 1's virtual grounds
xdut inp inn pp pn 0 rc_pole
vser12 ser12 0 {vdd}
vshu12 shu12 0 0
vser3 ser3 0 {vdd}
vshu3 shu3 0 0
xa1 vdd 0 vbp pp pn vcm ser12 shu12 ser3 shu3 sp sn a1_core
xload vdd 0 vcm ib_cm sp sn a1_load
vsp sp 0 0.5
vsn sn 0 0.5

* the same pole with nothing behind it
rbp sp_src binp 200
rbn sn_src binn 200
xbare binp binn bp bn 0 rc_pole

.control
ac dec 200 10k 100meg
let h = mag(v(pp) - v(pn))
let hb = mag(v(bp) - v(bn))
meas ac h_dc find h at=10k
meas ac hb_dc find hb at=10k
let h_3db = h_dc / sqrt(2)
let hb_3db = hb_dc / sqrt(2)
meas ac f_pole when h=h_3db fall=1
meas ac f_bare when hb=hb_3db fall=1
let pole_mhz = f_pole / 1e6
let pole_bare_mhz = f_bare / 1e6
print pole_mhz pole_bare_mhz
.endc
.end
