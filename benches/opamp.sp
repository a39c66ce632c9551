opamp_fd alone, open loop with the load of the first integrator

* bias from lofcal_bias, its other outputs on diode loads
.include ../spice/lofcal_bias.sp
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcm vcm 0 0.5
xbias vdd 0 en vbp ib ib_op2 ib_cm ib_dac ib_op1_q ib_op2_q ib_cm_q ib_dac_q lofcal_bias
xl2 ib_op2 ib_op2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
xl3 ib_cm ib_cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
xl4 ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* unity-gain DC feedback through 1 MH, AC drive on top of it
lfbp outn fbp 1e6
lfbn outp fbn 1e6
cfbp fbp 0 1
cfbn fbn 0 1
vip inp fbp dc 0 ac 0.5
vin inn fbn dc 0 ac 0.5 180

* C1 and R_Q into a summing node that carries A1 (100k, 5p), R_FB and the wiring
xc1p outp sump sky130_fd_pr__cap_mim_m3_1 w=45.68 l=45.68
xc1n outn sumn sky130_fd_pr__cap_mim_m3_1 w=45.68 l=45.68
xrqp outp sump 0 sky130_fd_pr__res_high_po_2p85 l=172.59
xrqn outn sumn 0 sky130_fd_pr__res_high_po_2p85 l=172.59
xrfp sump vcm 0 sky130_fd_pr__res_high_po_2p85 l=172.59
xrfn sumn vcm 0 sky130_fd_pr__res_high_po_2p85 l=172.59
ra1p sump vcm 100k
ra1n sumn vcm 100k
ca1p sump 0 5.01p
ca1n sumn 0 5.01p

* R2 into the second op-amp's virtual ground
xr2p outp vcm 0 sky130_fd_pr__res_high_po_2p85 l=172.59
xr2n outn vcm 0 sky130_fd_pr__res_high_po_2p85 l=172.59

* wire loads
cwip inp 0 10f
cwin inn 0 10f
cwop outp 0 10f
cwon outn 0 10f
cwcm vcm 0 50f

.include ../spice/opamp_fd.sp
* the op-amp on a supply of its own, so its current reads apart from the bias
vopamp vdda 0 {vdd}
xop vdda 0 ib vcm inp inn outp outn opamp_fd

.control
save vopamp#branch outp outn inp inn
op
let opamp_idd_ua = -vopamp#branch * 1e6
let opamp_vocm = (v(outp) + v(outn)) / 2
print opamp_idd_ua opamp_vocm

ac dec 40 10 1g
let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let phase_deg = 180 / pi * cph((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac opamp_gain_db find gain_db at=10
meas ac gbw when gain_db=0 fall=1
meas ac phase_at_gbw find phase_deg when gain_db=0 fall=1
let opamp_gbw_mhz = gbw / 1e6
print opamp_gbw_mhz
.endc
.end
