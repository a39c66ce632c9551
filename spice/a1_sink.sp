* A1 current sinks, gated by a1_cmfb
.subckt a1_sink vss b outp outn

* three times the CMFB diode, 128 uA a side, Vdsat near 0.2 V below the 0.5 V drains
xmsp outp b vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=2 ad=6.96 as=13.9 pd=0.6 ps=49.2
xmsn outn b vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=2 ad=6.96 as=13.9 pd=0.6 ps=49.2
.ends a1_sink
