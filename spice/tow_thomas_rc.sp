* Tow-Thomas biquad's resistors and capacitors, f0 1.92 MHz and Q = 1 with the two op-amps
.subckt tow_thomas_rc vss sp sn o1p o1n i2p i2n outp outn

* R_FB, R2 and R_Q are 19.8 kOhm at 2.85 um wide, where a side varies by 0.095 % against 0.195 %
* at 1.41 um. Their spread moves f0 and the channel's phase at 1.92 MHz, which the I/Q pair must match.
* Each is two segments of 85.67 um, a little under half of 172.59 um because the second segment
* adds a pair of contact ends.

* C1 and C2 are 4.17 pF, where they match to 0.01 %, drawn as four MIM units a side because the
* kit's unit stops at 30 um. Each unit is 22.325 um rather than a quarter of the 45.68 um square,
* because the extraction adds about 45 fF of fringe between the plates of every unit, which the
* kit's area-only model leaves out; without the trim f0 read 4 % low. The first terminal is the top plate.

* lossy integrator
* C1: top plate on the summing node (sn, sp), bottom plate on op-amp 1's output, which drives the
* bottom plate's 50 fF or so to the substrate while the summing node carries only the top plate
xc1p sn o1p sky130_fd_pr__cap_mim_m3_1 w=22.325 l=22.325 m=4
xc1n sp o1n sky130_fd_pr__cap_mim_m3_1 w=22.325 l=22.325 m=4
xrqp1 o1p rqp vss sky130_fd_pr__res_high_po_2p85 l=85.67
xrqp2 rqp sn vss sky130_fd_pr__res_high_po_2p85 l=85.67
xrqn1 o1n rqn vss sky130_fd_pr__res_high_po_2p85 l=85.67
xrqn2 rqn sp vss sky130_fd_pr__res_high_po_2p85 l=85.67

* integrator, R2 straight
xr2p1 o1p r2p vss sky130_fd_pr__res_high_po_2p85 l=85.67
xr2p2 r2p i2n vss sky130_fd_pr__res_high_po_2p85 l=85.67
xr2n1 o1n r2n vss sky130_fd_pr__res_high_po_2p85 l=85.67
xr2n2 r2n i2p vss sky130_fd_pr__res_high_po_2p85 l=85.67
* C2: top plate on the summing node (i2n, i2p), bottom plate on op-amp 2's output, as for C1
xc2p i2n outp sky130_fd_pr__cap_mim_m3_1 w=22.325 l=22.325 m=4
xc2n i2p outn sky130_fd_pr__cap_mim_m3_1 w=22.325 l=22.325 m=4

* R_FB crossed
xrfp1 outp rfp vss sky130_fd_pr__res_high_po_2p85 l=85.67
xrfp2 rfp sp vss sky130_fd_pr__res_high_po_2p85 l=85.67
xrfn1 outn rfn vss sky130_fd_pr__res_high_po_2p85 l=85.67
xrfn2 rfn sn vss sky130_fd_pr__res_high_po_2p85 l=85.67
.ends tow_thomas_rc
