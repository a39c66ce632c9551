* constant-gm bias for A1, op-amps, CMFB and trim DAC of the I and Q channels
.subckt lofcal_bias vdd vss en vbp ib_op1 ib_op2 ib_cm ib_dac ib_op1_q ib_op2_q ib_cm_q ib_dac_q

* beta multiplier, K = 4, four units wide
* Four diode units against sixteen K units at the unit's current density, with R_B a quarter, is
* four copies of the one-unit core in parallel: gm*R_B is unchanged and the threshold mismatch
* between the sides halves, which halves the bias's share of the gain spread.
* unit pMOS is A1's input unit (w=64 l=1): gm/Id near 15 at 10 uA, well on its own source.
* Two fingers of 32 um rather than A1's eight of 8 um keep the extraction to a quarter of the devices.
xm1a g1 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=2 ad=9.28 as=18.56 pd=0.58 ps=65.16
xm1b g1 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=2 ad=9.28 as=18.56 pd=0.58 ps=65.16
xm1c g1 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=2 ad=9.28 as=18.56 pd=0.58 ps=65.16
xm1d g1 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=2 ad=9.28 as=18.56 pd=0.58 ps=65.16
* sixteen separate units, so K is set by count and each draws its own mismatch
xm2a d2 g1 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=2 ad=9.28 as=18.56 pd=0.58 ps=65.16
xm2b d2 g1 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=2 ad=9.28 as=18.56 pd=0.58 ps=65.16
xm2c d2 g1 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=2 ad=9.28 as=18.56 pd=0.58 ps=65.16
xm2d d2 g1 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=2 ad=9.28 as=18.56 pd=0.58 ps=65.16
xm2e d2 g1 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=2 ad=9.28 as=18.56 pd=0.58 ps=65.16
xm2f d2 g1 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=2 ad=9.28 as=18.56 pd=0.58 ps=65.16
xm2g d2 g1 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=2 ad=9.28 as=18.56 pd=0.58 ps=65.16
xm2h d2 g1 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=2 ad=9.28 as=18.56 pd=0.58 ps=65.16
xm2i d2 g1 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=2 ad=9.28 as=18.56 pd=0.58 ps=65.16
xm2j d2 g1 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=2 ad=9.28 as=18.56 pd=0.58 ps=65.16
xm2k d2 g1 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=2 ad=9.28 as=18.56 pd=0.58 ps=65.16
xm2l d2 g1 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=2 ad=9.28 as=18.56 pd=0.58 ps=65.16
xm2m d2 g1 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=2 ad=9.28 as=18.56 pd=0.58 ps=65.16
xm2n d2 g1 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=2 ad=9.28 as=18.56 pd=0.58 ps=65.16
xm2o d2 g1 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=2 ad=9.28 as=18.56 pd=0.58 ps=65.16
xm2p d2 g1 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=2 ad=9.28 as=18.56 pd=0.58 ps=65.16
* Cascode on the K side, gated from a copy in series with the diode. Without it the units'
* drain-source voltage followed vdd and gm*R_B moved by 8 % from 1.62 to 1.98 V; with it both
* sides see Vsg of the unit, less I*R_B on the K side, at every supply and corner.
xm2cas gn vcas d2 d2 sky130_fd_pr__pfet_01v8_lvt w=256 l=0.5 nf=8 ad=37.12 as=46.4 pd=2.32 ps=66.9
xm1cas vcas vcas g1 g1 sky130_fd_pr__pfet_01v8_lvt w=256 l=0.5 nf=8 ad=37.12 as=46.4 pd=2.32 ps=66.9
* R_B = 2.22 kOhm, four strings of the 8.9 kOhm one (unit gm near 150 uS at tt each). The counts
* assume gm*R_B = 1.33 per unit (1.30 simulated at tt), well above the square-law 1.0.
* Each string is eight segments of the unit that A1's degeneration is built from, so R_D3 and
* R_D1 stay counts of it.
xrba0 vdd rba1 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrba1 rba1 rba2 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrba2 rba2 rba3 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrba3 rba3 rba4 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrba4 rba4 rba5 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrba5 rba5 rba6 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrba6 rba6 rba7 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrba7 rba7 s2 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrbb0 vdd rbb1 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrbb1 rbb1 rbb2 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrbb2 rbb2 rbb3 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrbb3 rbb3 rbb4 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrbb4 rbb4 rbb5 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrbb5 rbb5 rbb6 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrbb6 rbb6 rbb7 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrbb7 rbb7 s2 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrbc0 vdd rbc1 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrbc1 rbc1 rbc2 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrbc2 rbc2 rbc3 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrbc3 rbc3 rbc4 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrbc4 rbc4 rbc5 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrbc5 rbc5 rbc6 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrbc6 rbc6 rbc7 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrbc7 rbc7 s2 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrbd0 vdd rbd1 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrbd1 rbd1 rbd2 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrbd2 rbd2 rbd3 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrbd3 rbd3 rbd4 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrbd4 rbd4 rbd5 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrbd5 rbd5 rbd6 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrbd6 rbd6 rbd7 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrbd7 rbd7 s2 vss sky130_fd_pr__res_high_po_1p41 l=3.6
* lvt nMOS mirror: the stack of both lvt thresholds fits 1.62 V at -40 C; the diode side carries
* four units' current, so it is four of the output sinks' device
xm3 vcas gn vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
xm4 gn gn vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74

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
