* A1: 12:3:1 pMOS transconductor with gain switches
.subckt a1_core vdd vss vbp inp inn vcm ser12 shu12 ser3 shu3 outp outn

* pair 12: eight units a side in one well on the common source, Gm12 = 8 gm = 1.2 mS
xm12p0 outp g12p s12 s12 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm12p1 outp g12p s12 s12 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm12p2 outp g12p s12 s12 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm12p3 outp g12p s12 s12 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm12p4 outp g12p s12 s12 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm12p5 outp g12p s12 s12 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm12p6 outp g12p s12 s12 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm12p7 outp g12p s12 s12 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm12n0 outn g12n s12 s12 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm12n1 outn g12n s12 s12 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm12n2 outn g12n s12 s12 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm12n3 outn g12n s12 s12 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm12n4 outn g12n s12 s12 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm12n5 outn g12n s12 s12 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm12n6 outn g12n s12 s12 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm12n7 outn g12n s12 s12 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xt12 s12 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=512 l=4 nf=16 ad=77.9 as=82.5 pd=20 ps=50 $ 16 tail units, 160 uA

* pair 3: four units a side, each in its own well on its own source
xm3p0 outp g3p s3p s3p sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm3p1 outp g3p s3p s3p sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm3p2 outp g3p s3p s3p sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm3p3 outp g3p s3p s3p sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm3n0 outn g3n s3n s3n sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm3n1 outn g3n s3n s3n sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm3n2 outn g3n s3n s3n sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm3n3 outn g3n s3n s3n sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xt3p s3p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4 nf=4 ad=27.8 as=37.1 pd=8 ps=74 $ 4 tail units, 40 uA
xt3n s3n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4 nf=4 ad=27.8 as=37.1 pd=8 ps=74
* R_D3 = 1/(2 gm) = 3.33 kOhm from the simulated unit gm of 150 uS, so Gm3 = 4 gm/2
xrd3 s3p s3n vss sky130_fd_pr__res_high_po w=1 l=9.07

* pair 1: three units a side, own wells
xm1p0 outp inp s1p s1p sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm1p1 outp inp s1p s1p sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm1p2 outp inp s1p s1p sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm1n0 outn inn s1n s1n sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm1n1 outn inn s1n s1n sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm1n2 outn inn s1n s1n sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xt1p s1p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 nf=3 ad=18.6 as=27.8 pd=4 ps=60 $ 3 tail units, 30 uA
xt1n s1n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 nf=3 ad=18.6 as=27.8 pd=4 ps=60
* R_D1 = 2.33/gm = 15.5 kOhm, so Gm1 = 3 gm/4.5 = Gm12/12
xrd1 s1p s1n vss sky130_fd_pr__res_high_po w=1 l=46.7

* input switches: lvt nMOS near 100 Ohm, a few fC of charge into 21 pF at the pole
xs12p inp ser12 g12p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xs12n inn ser12 g12n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xh12p vcm shu12 g12p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xh12n vcm shu12 g12n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xs3p inp ser3 g3p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xs3n inn ser3 g3n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xh3p vcm shu3 g3p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xh3n vcm shu3 g3n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
.ends a1_core
