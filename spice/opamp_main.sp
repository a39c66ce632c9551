* Fully differential two-stage Miller op-amp, main amplifier; its loads are set by opamp_cmfb
.subckt opamp_main vdd vss ib vcmfb inp inn outp outn

* bias mirror, one-finger devices of 24 um (12 um for the diode and pull-ups) interdigitated in the layout
xmb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 0.83 uA/um keeps every mirror Vdsat near 0.15 V at ss_cold
xmt tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=168 l=1 nf=7 ad=48.72 as=48.72 pd=340.06 ps=340.06 $ 140 uA
xmlp outp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=264 l=1 nf=11 ad=76.56 as=76.56 pd=534.38 ps=534.38 $ about 240 uA
xmln outn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=264 l=1 nf=11 ad=76.56 as=76.56 pd=534.38 ps=534.38 $ about 240 uA

* input pair, a cross-quad of four 24 um fingers a side
xm1 x1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=4 ad=27.84 as=27.84 pd=194.32 ps=194.32 $ well tied to source
xm2 x2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=4 ad=27.84 as=27.84 pd=194.32 ps=194.32

* first-stage loads
* The loads are all CMFB-driven and a small pull-up feeds each first-stage output, so an
* input pair driven off lets x1 and x2 rise and the outputs are pulled low, never latched high.
xm3 x1 vcmfb vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 4x the CMFB diode, long for flicker
xm4 x2 vcmfb vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xmup1 x1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA pull-up
xmup2 x2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* output stage
xm6p outp x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.16
xm6n outn x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.16

* Miller compensation
xrzp x1 zp vss sky130_fd_pr__res_high_po_1p41 l=3.54 $ about 1 kOhm, zero into the left half-plane
xrzn x2 zn vss sky130_fd_pr__res_high_po_1p41 l=3.54
xccp zp outp sky130_fd_pr__cap_mim_m3_1 w=22.59 l=22.59 $ 1.04 pF, sized with the 0.12 pF that the layout adds
xccn zn outn sky130_fd_pr__cap_mim_m3_1 w=22.59 l=22.59
.ends opamp_main
