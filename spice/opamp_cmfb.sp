* Common-mode feedback amplifier of opamp_main: holds its outputs at vcm through vcmfb
.subckt opamp_cmfb vdd vss ib vcm outp outn vcmfb

* tails, copies of the main amplifier's bias diode
xta1 sa1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xta2 sa2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xtb1 sb1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xtb2 sb2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* sense and reference pairs
xma1 vcmfb outp sa1 sa1 sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ split tails and a resistor keep the CM gain low
xma2 vref vcm sa2 sa2 sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb1 vcmfb outn sb1 sb1 sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb2 vref vcm sb2 sb2 sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrca sa1 sa2 vss sky130_fd_pr__res_high_po_1p41 l=141.5 $ about 33 kOhm
xrcb sb1 sb2 vss sky130_fd_pr__res_high_po_1p41 l=141.5

* diodes
xmcf vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmcr vref vref vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ matches the drain of the sensing side
.ends opamp_cmfb
