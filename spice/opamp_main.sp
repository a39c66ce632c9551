* Fully differential two-stage Miller op-amp, main amplifier; its loads are set by opamp_cmfb
.subckt opamp_main vdd vss ib vcmfb inp inn outp outn

* bias mirror
xmb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 0.83 uA/um keeps every mirror Vdsat near 0.15 V at ss_cold
xmt tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=168 l=1 nf=28 ad=24.36 as=26.1 pd=176.12 ps=188.7 $ 140 uA
xmlp outp ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=264 l=1 nf=44 ad=38.28 as=40.02 pd=276.76 ps=289.34 $ about 240 uA
xmln outn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=264 l=1 nf=44 ad=38.28 as=40.02 pd=276.76 ps=289.34 $ about 240 uA

* input pair
xm1 x1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ well tied to source
xm2 x2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9

* first-stage loads
* The loads are all CMFB-driven and a small pull-up feeds each first-stage output, so an
* input pair driven off lets x1 and x2 rise and the outputs are pulled low, never latched high.
xm3 x1 vcmfb vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9 $ 4x the CMFB diode, long for flicker
xm4 x2 vcmfb vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xmup1 x1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 10 uA pull-up
xmup2 x2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* output stage
xm6p outp x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xm6n outn x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* Miller compensation
xrzp x1 zp vss sky130_fd_pr__res_high_po_1p41 l=3.54 $ about 1 kOhm, zero into the left half-plane
xrzn x2 zn vss sky130_fd_pr__res_high_po_1p41 l=3.54
xccp zp outp sky130_fd_pr__cap_mim_m3_1 w=24.0 l=24.0 $ 1.2 pF
xccn zn outn sky130_fd_pr__cap_mim_m3_1 w=24.0 l=24.0
.ends opamp_main
