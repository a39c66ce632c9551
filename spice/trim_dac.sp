* binary nMOS current-steering trim DAC
.subckt trim_dac vdd vss ib_dac d0 d1 d2 d3 d4 d5 d6 cal outp outn

* Unit ratio. The reference diode is 23 unit instances (16 + 4 + 2 + 1), so a unit
* carries I(ib_dac)/23, 0.43 uA at 10 uA. Change this count alone to rescale the range.
* Counted instances track over the corners within 0.3 %, where a single wide diode
* drifts by 13 % against the narrow units.
xr16 ib_dac ib_dac vss trim_dac_unit16
xr4 ib_dac ib_dac vss trim_dac_unit4
xr2 ib_dac ib_dac vss trim_dac_unit2
xr1 ib_dac ib_dac vss trim_dac_unit1

* bit sources, 2^k separate unit instances per bit
xs0 s0 ib_dac vss trim_dac_unit1
xs1 s1 ib_dac vss trim_dac_unit2
xs2 s2 ib_dac vss trim_dac_unit4
xs3 s3 ib_dac vss trim_dac_unit8
xs4 s4 ib_dac vss trim_dac_unit16
xs5 s5 ib_dac vss trim_dac_unit32
xs6 s6 ib_dac vss trim_dac_unit64
xsc sc ib_dac vss trim_dac_unit1

* complements of the bit inputs
xi0 vdd vss d0 d0b trim_dac_inv
xi1 vdd vss d1 d1b trim_dac_inv
xi2 vdd vss d2 d2b trim_dac_inv
xi3 vdd vss d3 d3b trim_dac_inv
xi4 vdd vss d4 d4b trim_dac_inv
xi5 vdd vss d5 d5b trim_dac_inv
xi6 vdd vss d6 d6b trim_dac_inv
xic vdd vss cal calb trim_dac_inv

* steering switches, widened with the bit current to keep the drop to a few mV
mp0 outp d0 s0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
mn0 outn d0b s0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
mp1 outp d1 s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
mn1 outn d1b s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
mp2 outp d2 s2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
mn2 outn d2b s2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
mp3 outp d3 s3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mn3 outn d3b s3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mp4 outp d4 s4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
mn4 outn d4b s4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
mp5 outp d5 s5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
mn5 outn d5b s5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
mp6 outp d6 s6 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
mn6 outn d6b s6 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* rounding unit, dumped to vdd while cal is low so it never switches off
mcn outn cal sc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
mcd vdd calb sc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends trim_dac

* unit source, 16 um2 for about 1 % current sigma
.subckt trim_dac_unit1 d g vss
m1 d g vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends trim_dac_unit1

.subckt trim_dac_unit2 d g vss
x1 d g vss trim_dac_unit1
x2 d g vss trim_dac_unit1
.ends trim_dac_unit2

.subckt trim_dac_unit4 d g vss
x1 d g vss trim_dac_unit2
x2 d g vss trim_dac_unit2
.ends trim_dac_unit4

.subckt trim_dac_unit8 d g vss
x1 d g vss trim_dac_unit4
x2 d g vss trim_dac_unit4
.ends trim_dac_unit8

.subckt trim_dac_unit16 d g vss
x1 d g vss trim_dac_unit8
x2 d g vss trim_dac_unit8
.ends trim_dac_unit16

.subckt trim_dac_unit32 d g vss
x1 d g vss trim_dac_unit16
x2 d g vss trim_dac_unit16
.ends trim_dac_unit32

.subckt trim_dac_unit64 d g vss
x1 d g vss trim_dac_unit32
x2 d g vss trim_dac_unit32
.ends trim_dac_unit64

.subckt trim_dac_inv vdd vss a y
mp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends trim_dac_inv
