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
* 16 tail units of 10 uA, copies of the bias tail reference
xt12_0 s12 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xt12_1 s12 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xt12_2 s12 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xt12_3 s12 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xt12_4 s12 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xt12_5 s12 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xt12_6 s12 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xt12_7 s12 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xt12_8 s12 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xt12_9 s12 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xt12_10 s12 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xt12_11 s12 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xt12_12 s12 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xt12_13 s12 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xt12_14 s12 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xt12_15 s12 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5

* pair 3: four units a side, each side in own-well islands on its own source
xm3p0 outp g3p s3p s3p sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm3p1 outp g3p s3p s3p sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm3p2 outp g3p s3p s3p sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm3p3 outp g3p s3p s3p sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm3n0 outn g3n s3n s3n sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm3n1 outn g3n s3n s3n sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm3n2 outn g3n s3n s3n sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xm3n3 outn g3n s3n s3n sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=2.32 ps=18.9
xt3p_0 s3p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xt3p_1 s3p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xt3p_2 s3p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xt3p_3 s3p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xt3n_0 s3n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xt3n_1 s3n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xt3n_2 s3n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xt3n_3 s3n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
* R_D3 = 3/8 R_B, three unit segments: gm*R_D3 = 0.5, so Gm3 = 4 gm/2
xrd3_0 s3p rd3_1 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrd3_1 rd3_1 rd3_2 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrd3_2 rd3_2 s3n vss sky130_fd_pr__res_high_po_1p41 l=3.6

* pair 1: three units a side, drawn as six half units so each side can be common-centroid
xm1p0 outp inp s1p s1p sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xm1p1 outp inp s1p s1p sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xm1p2 outp inp s1p s1p sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xm1p3 outp inp s1p s1p sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xm1p4 outp inp s1p s1p sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xm1p5 outp inp s1p s1p sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xm1n0 outn inn s1n s1n sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xm1n1 outn inn s1n s1n sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xm1n2 outn inn s1n s1n sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xm1n3 outn inn s1n s1n sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xm1n4 outn inn s1n s1n sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xm1n5 outn inn s1n s1n sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xt1p_0 s1p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xt1p_1 s1p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xt1p_2 s1p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xt1n_0 s1n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xt1n_1 s1n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
xt1n_2 s1n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.5
* R_D1 = 14/8 R_B, fourteen unit segments: gm*R_D1 = 2.33, so Gm1 = 3 gm/4.5 = Gm12/12
xrd1_0 s1p rd1_1 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrd1_1 rd1_1 rd1_2 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrd1_2 rd1_2 rd1_3 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrd1_3 rd1_3 rd1_4 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrd1_4 rd1_4 rd1_5 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrd1_5 rd1_5 rd1_6 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrd1_6 rd1_6 rd1_7 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrd1_7 rd1_7 rd1_8 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrd1_8 rd1_8 rd1_9 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrd1_9 rd1_9 rd1_10 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrd1_10 rd1_10 rd1_11 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrd1_11 rd1_11 rd1_12 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrd1_12 rd1_12 rd1_13 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xrd1_13 rd1_13 s1n vss sky130_fd_pr__res_high_po_1p41 l=3.6

* input switches: lvt nMOS near 100 Ohm, a few fC of charge into 21 pF at the pole
xs12p inp ser12 g12p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.29 ps=10.9
xs12n inn ser12 g12n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.29 ps=10.9
xh12p vcm shu12 g12p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.29 ps=10.9
xh12n vcm shu12 g12n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.29 ps=10.9
xs3p inp ser3 g3p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.29 ps=10.9
xs3n inn ser3 g3n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.29 ps=10.9
xh3p vcm shu3 g3p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.29 ps=10.9
xh3n vcm shu3 g3n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=0.29 ps=10.9
.ends a1_core
