* Common-mode feedback amplifier of opamp_main: holds its outputs at vcm through vcmfb
.subckt opamp_cmfb vdd vss ib vcm outp outn vcmfb

* tails, copies of the main amplifier's bias diode
xta1 sa1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xta2 sa2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtb1 sb1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtb2 sb2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* sense and reference pairs
xma1 vcmfb outp sa1 sa1 sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ split tails and a resistor keep the CM gain low
xma2 vref vcm sa2 sa2 sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb1 vcmfb outn sb1 sb1 sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb2 vref vcm sb2 sb2 sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 141.5 um each (about 33 kOhm), drawn as four series segments
xrca1 sa1 ra1 vss sky130_fd_pr__res_high_po_1p41 l=35.375
xrca2 ra1 ra2 vss sky130_fd_pr__res_high_po_1p41 l=35.375
xrca3 ra2 ra3 vss sky130_fd_pr__res_high_po_1p41 l=35.375
xrca4 ra3 sa2 vss sky130_fd_pr__res_high_po_1p41 l=35.375
xrcb1 sb1 rb1 vss sky130_fd_pr__res_high_po_1p41 l=35.375
xrcb2 rb1 rb2 vss sky130_fd_pr__res_high_po_1p41 l=35.375
xrcb3 rb2 rb3 vss sky130_fd_pr__res_high_po_1p41 l=35.375
xrcb4 rb3 sb2 vss sky130_fd_pr__res_high_po_1p41 l=35.375

* diodes, one finger each
xmcf vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcr vref vref vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the drain of the sensing side
.ends opamp_cmfb
