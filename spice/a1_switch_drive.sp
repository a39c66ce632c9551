* a1_switch_drive: soft, break-before-make gate drive for A1's input switches
.subckt a1_switch_drive vdd vss vcm sel12 sel3 ser12 shu12 ser3 shu3
xpair12 vdd vss vcm sel12 ser12 shu12 a1_switch_drive_pair
xpair3 vdd vss vcm sel3 ser3 shu3 a1_switch_drive_pair
.ends a1_switch_drive

* One pair of outputs. The series gate ser sits on a ramp capacitor, so each
* series switch passes its own threshold slowly: the pair's gate is low-pass
* filtered through the weakening switch before it opens, and a blocker at the
* input leaves almost nothing on it. A replica of the switch (same device, its
* source at vcm) tells when the series switch is off or about to conduct, so
* the fast parts of each ramp track the switch's threshold at every corner.
*
* sel falling: ser falls toward vcm through R_off and a weak copy of the
*   switch, slowly near the threshold; once the replica is off ser is pulled to
*   vss, and once ser is below every switch threshold the shunt ramps on.
* sel rising: the shunt ramps off to vcm; once it is off, ser is precharged
*   quickly to a level far below every switch threshold, then rises slowly
*   through R_on.
.subckt a1_switch_drive_pair vdd vss vcm sel ser shu

* input buffer
xinn sel_b sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xinp sel_b sel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about equal edges with the nMOS

* ramp capacitor, about 1 pF against some 0.15 pF of switch and replica gates
xcr ser vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* slow rise: R_on = 600 kOhm, about 1 mV/ns through the threshold at tt and 2 at ff_hot
xup ron0 up_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only a switch in series with R_on
xron0 ron0 ron1 vss sky130_fd_pr__res_high_po_0p35 l=200
xron1 ron1 ron2 vss sky130_fd_pr__res_high_po_0p35 l=200
xron2 ron2 ser vss sky130_fd_pr__res_high_po_0p35 l=200

* fast precharge up to the level detector (about 0.67 V), far below every switch threshold
xpre ser pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 30 mV/ns, so it stops within some 50 mV

* slow fall toward vcm: R_off = 1.2 MOhm, under 0.7 mV/ns through the threshold at ss_cold
xroff0 ser roff1 vss sky130_fd_pr__res_high_po_0p35 l=150
xroff1 roff1 roff2 vss sky130_fd_pr__res_high_po_0p35 l=150
xroff2 roff2 roff3 vss sky130_fd_pr__res_high_po_0p35 l=150
xroff3 roff3 roff4 vss sky130_fd_pr__res_high_po_0p35 l=150
xroff4 roff4 roff5 vss sky130_fd_pr__res_high_po_0p35 l=150
xroff5 roff5 roff6 vss sky130_fd_pr__res_high_po_0p35 l=150
xroff6 roff6 roff7 vss sky130_fd_pr__res_high_po_0p35 l=150
xroff7 roff7 roff8 vss sky130_fd_pr__res_high_po_0p35 l=150
xdn roff8 dn vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch to vcm

* fast approach: a long copy of the switch, diode-connected to vcm, brings ser
* down quickly and fades some 100 mV above the threshold, where R_off takes over
xdnd ser dn dio vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xdio dio ser vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L sets where it fades

* pull-down once the replica is off
xhard ser hard vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 pF in about 10 ns

* replica: four times one series switch, so against a load of about 0.5 uA it
* trips where the switch is near 100 kOhm, three times past the filtering
xrep sense ser vcm vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=44.6 ps=44.6
xld0 sense load_b ld1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak load
xld1 ld1 load_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak load
xsn1 det_b sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsp1 det_b sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xsn2 det det_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsp2 det det_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum

* level detectors below every switch threshold: a weak plain pMOS sets them at
* 0.65 to 0.68 V (ser) and 0.58 to 0.61 V (shu) over the corners
xlsn ser_low ser vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlsp ser_low ser vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlsbn ser_low_b ser_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xlsbp ser_low_b ser_low vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xlhn shu_low shu vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlhp shu_low shu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlhbn shu_low_b shu_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xlhbp shu_low_b shu_low vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum

* sequence
xnhard vdd vss sel det_b hard a1_switch_drive_nor
xndn vdd vss sel det dn a1_switch_drive_nor
xnshd vdd vss sel ser_low_b shd a1_switch_drive_nor
xnup vdd vss sel_b shu_low_b up a1_switch_drive_nor
xnload vdd vss sel_b det load_b a1_switch_drive_nor
xupn up_b up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xupp up_b up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xnpre vdd vss up ser_low pre_b a1_switch_drive_nand

* shunt ramp: 200 kOhm into the shunt gates and 0.2 pF, about 50 ns either way,
* so most of the shunt's channel charge returns to vcm when it opens. The low
* level is vcm rather than vss: the pair's gate floats from the shunt's opening
* until the series switch conducts, and the shunt gate's wiring couples into
* it unequally on the two sides, so the gate swing after the opening is halved.
xshb1n shd_b shd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xshb1p shd_b shd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xshb2n shd_o shd_b vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its source at vcm
xshb2p shd_o shd_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xrshu shd_o shu vss sky130_fd_pr__res_high_po_0p35 l=200
xcshu shu vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends a1_switch_drive_pair

.subckt a1_switch_drive_nor vdd vss a b y
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* two in series, so twice the single pMOS
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends a1_switch_drive_nor

.subckt a1_switch_drive_nand vdd vss a b y
* two in series, so twice the single nMOS
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
.ends a1_switch_drive_nand
