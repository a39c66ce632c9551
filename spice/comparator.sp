* StrongARM comparator, lvt pMOS input, NAND SR latch
.subckt comparator vdd vss clk inp inn q

* clock inverter
mclkp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
mclkn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Tail switch, weak on purpose. A slow tail spreads the input pair's channel charge
* over some ns, which keeps kickback at the rising edge near 1 mV.
mtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input pair, 30 um2 a side for about 2 mV offset sigma, each side in two
* halves of w = 7.5 um drawn as a cross-quad
min1a xa inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
min1b xa inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
min2a xb inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
min2b xb inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58

* latch; lvt pMOS so it conducts from the x nodes at ss_cold
mlp1 outa outb xa vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
mlp2 outb outa xb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
mln1 outa outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mln2 outb outa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to vss while clk is low, x nodes slowly to soften the kickback at the falling edge
mrxa xa clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
mrxb xb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
mroa outa clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
mrob outb clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* equal inverter loads on both latch outputs
msp sb outb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
msn sb outb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
mrp rb outa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mrn rb outa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR latch, qs = nand(sb, qr), qr = nand(rb, qs)
ms1p qs sb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
ms2p qs qr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
ms1n qs sb ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
ms2n ns qr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mr1p qr rb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mr2p qr qs vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mr1n qr rb nr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
mr2n nr qs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer
mqp q qr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
mqn q qr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends comparator
