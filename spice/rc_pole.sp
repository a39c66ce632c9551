* RC pole ahead of A1: R_P a side, C_P across the pair
.subckt rc_pole inp inn outp outn vss

* R_P, 1.8 kOhm, which with the 200 Ohm source makes 2 kOhm a side. R_P led the channel's pole mismatch,
* so it is drawn at the widest width, where a side varies by 0.17 % rather than 0.88 % at 1.41 um.
* Two segments a side, each a little under half of 30.42 um because the second adds a pair of contact ends.
xrpp1 inp rpp vss sky130_fd_pr__res_high_po_5p73 l=14.565
xrpp2 rpp outp vss sky130_fd_pr__res_high_po_5p73 l=14.565
xrpn1 inn rpn vss sky130_fd_pr__res_high_po_5p73 l=14.565
xrpn2 rpn outn vss sky130_fd_pr__res_high_po_5p73 l=14.565

* C_P = 20.7 pF less about 2.4 pF of A1 gate capacitance, matched to 0.005 % at this area.
* It is split into two antiparallel halves (the first terminal is the top plate), so that the bottom
* plate's parasitic to the substrate loads outp and outn alike rather than one side only. Each half
* is six MIM units of 27.49 um (the kit's unit stops at 30 um), together the former 95.6 um square.
xcpa outp outn sky130_fd_pr__cap_mim_m3_1 w=27.49 l=27.49 m=6
xcpb outn outp sky130_fd_pr__cap_mim_m3_1 w=27.49 l=27.49 m=6
.ends rc_pole
