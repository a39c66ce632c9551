* Tow-Thomas biquad, f0 1.92 MHz and Q = 1
.subckt tow_thomas vdd vss ib1 ib2 vcm sp sn outp outn

* R_FB, R2 and R_Q are 19.8 kOhm at 2.85 um wide, where a side varies by 0.095 % against 0.195 %
* at 1.41 um. Their spread moves f0 and the channel's phase at 1.92 MHz, which the I/Q pair must match.
* C1 and C2 already match to 0.01 % at 4.2 pF, so they keep their size.

* lossy integrator
xop1 vdd vss ib1 vcm sp sn o1p o1n opamp_fd
xc1p o1p sn sky130_fd_pr__cap_mim_m3_1 w=45.68 l=45.68
xc1n o1n sp sky130_fd_pr__cap_mim_m3_1 w=45.68 l=45.68
xrqp o1p sn vss sky130_fd_pr__res_high_po_2p85 l=172.59
xrqn o1n sp vss sky130_fd_pr__res_high_po_2p85 l=172.59

* integrator, R2 straight
xr2p o1p i2n vss sky130_fd_pr__res_high_po_2p85 l=172.59
xr2n o1n i2p vss sky130_fd_pr__res_high_po_2p85 l=172.59
xop2 vdd vss ib2 vcm i2p i2n outp outn opamp_fd
xc2p outp i2n sky130_fd_pr__cap_mim_m3_1 w=45.68 l=45.68
xc2n outn i2p sky130_fd_pr__cap_mim_m3_1 w=45.68 l=45.68

* R_FB crossed
xrfp outp sp vss sky130_fd_pr__res_high_po_2p85 l=172.59
xrfn outn sn vss sky130_fd_pr__res_high_po_2p85 l=172.59

* wire loads
cwsp sp vss 10f
cwsn sn vss 10f
cwo1p o1p vss 10f
cwo1n o1n vss 10f
cwi2p i2p vss 10f
cwi2n i2n vss 10f
cwop outp vss 10f
cwon outn vss 10f
cwcm vcm vss 50f
cwib1 ib1 vss 50f
cwib2 ib2 vss 50f
.ends tow_thomas
