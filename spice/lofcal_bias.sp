* constant-gm bias for A1, op-amps, CMFB and trim DAC of the I and Q channels
.subckt lofcal_bias vdd vss en vbp ib_op1 ib_op2 ib_cm ib_dac ib_op1_q ib_op2_q ib_cm_q ib_dac_q

* beta multiplier, K = 4
* unit pMOS is A1's input unit: gm/Id near 15 at 10 uA, well on its own source
xm1 g1 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
* four separate units, so K is set by count and each draws its own mismatch
xm2a d2 g1 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm2b d2 g1 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm2c d2 g1 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm2d d2 g1 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
* Cascode on the K side, gated from a copy in series with the diode. Without it the units'
* drain-source voltage followed vdd and gm*R_B moved by 8 % from 1.62 to 1.98 V; with it both
* sides see Vsg of the unit, less I*R_B on the K side, at every supply and corner.
xm2e gn vcas d2 d2 sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm1e vcas vcas g1 g1 sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
* R_B = 8.9 kOhm: unit gm near 150 uS at tt. The counts assume gm*R_B = 1.33 (1.30 simulated at tt),
* well above the square-law 1.0.
* Eight segments of the unit that A1's degeneration is built from, so R_D3 and R_D1 are counts of it.
xrb0 vdd rb1 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrb1 rb1 rb2 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrb2 rb2 rb3 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrb3 rb3 rb4 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrb4 rb4 rb5 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrb5 rb5 rb6 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrb6 rb6 rb7 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrb7 rb7 s2 vss sky130_fd_pr__res_high_po_1p41 l=3.6
* lvt nMOS mirror: the stack of both lvt thresholds fits 1.62 V at -40 C
xm3 vcas gn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm4 gn gn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6

* start-up: x low while no current flows, so xm7 pushes current into the nMOS diode
xm5 x g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9 $ unit copy senses the core current
* weak pull-down, a few uA; w=0.42 l=20 gives NaN in the ss model at -40 C
xm6 x en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm7 gn x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
xm8 enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm10 g1 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm11 gn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm12 x en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 10 uA sinks for the op-amps and the A1 CMFB, I channel then Q channel
xm13 ib_op1 gn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm14 ib_op2 gn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm15 ib_cm gn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm13q ib_op1_q gn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm14q ib_op2_q gn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm15q ib_cm_q gn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
* tail reference: A1's tails copy this long device, so their current follows the core
* despite their larger drain-source voltage
xm17 vbp gn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.6 ps=16.6
xm18 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5 $ Vdsat about 0.1 V, finger as A1's tail unit
xm19 vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 10 uA sources for the trim DACs, from the tail reference so the DAC tracks gm
xm16 ib_dac vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xm16q ib_dac_q vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
.ends lofcal_bias
