* Tow-Thomas biquad, f0 1.92 MHz and Q = 1
.subckt tow_thomas vdd vss ib1 ib2 vcm sp sn outp outn

* lossy integrator
xop1 vdd vss ib1 vcm sp sn p1p p1n opamp_fd
xc1p o1p sn sky130_fd_pr__cap_mim_m3_1 w=45.68 l=45.68
xc1n o1n sp sky130_fd_pr__cap_mim_m3_1 w=45.68 l=45.68
xrqp o1p sn vss sky130_fd_pr__res_high_po_1p41 l=84.77
xrqn o1n sp vss sky130_fd_pr__res_high_po_1p41 l=84.77

* integrator, R2 straight
xr2p o1p i2n vss sky130_fd_pr__res_high_po_1p41 l=84.77
xr2n o1n i2p vss sky130_fd_pr__res_high_po_1p41 l=84.77
xop2 vdd vss ib2 vcm i2p i2n p2p p2n opamp_fd
xc2p outp i2n sky130_fd_pr__cap_mim_m3_1 w=45.68 l=45.68
xc2n outn i2p sky130_fd_pr__cap_mim_m3_1 w=45.68 l=45.68

* R_FB crossed
xrfp outp sp vss sky130_fd_pr__res_high_po_1p41 l=84.77
xrfn outn sn vss sky130_fd_pr__res_high_po_1p41 l=84.77

* Loop probes at each op-amp output, 0 V and 0 A unless the stability bench alters their acmag.
* The op-amp's own CMFB loop is broken by the probes inside opamp_fd.
vpr1p o1p p1p 0
vpr1n o1n p1n 0
ipr1p 0 o1p 0
ipr1n 0 o1n 0
vpr2p outp p2p 0
vpr2n outn p2n 0
ipr2p 0 outp 0
ipr2n 0 outn 0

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
