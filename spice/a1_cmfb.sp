* Common-mode amplifier of A1's outputs, driving the sinks' gates (b)
.subckt a1_cmfb vdd vss vcm ib_cm outp outn b

* CMFB bias, 8 x 10.7 uA, so the sink gate node sits near 40 MHz
xmr ib_cm ib_cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6
xmt t ib_cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=256 l=4 nf=8 ad=37.1 as=46.4 pd=10 ps=80

* sense pair: A1's outputs against vcm, gates at 0.5 V so lvt
xma1 a outp t t sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.6 ps=17.2
xma2 a outn t t sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.6 ps=17.2
xmb1 b vcm t t sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.6 ps=17.2
xmb2 b vcm t t sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.6 ps=17.2
xmda a a vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xmdb b b vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
.ends a1_cmfb
