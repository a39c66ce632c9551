* RC pole ahead of A1: R_P a side, C_P across the pair
.subckt rc_pole inp inn outp outn vss
* 1.8 kOhm, which with the 200 Ohm source makes 2 kOhm a side. R_P led the channel's pole mismatch,
* so it is drawn at the widest width, where a side varies by 0.17 % rather than 0.88 % at 1.41 um.
xrpp inp outp vss sky130_fd_pr__res_high_po_5p73 l=30.42
xrpn inn outn vss sky130_fd_pr__res_high_po_5p73 l=30.42
* C_P = 20.7 pF less about 2.4 pF of A1 gate capacitance, matched to 0.005 % at this area
xcp outp outn sky130_fd_pr__cap_mim_m3_1 w=95.6 l=95.6
.ends rc_pole
