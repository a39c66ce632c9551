* RC pole ahead of A1: R_P a side, C_P across the pair
.subckt rc_pole inp inn outp outn vss
* 1.8 kOhm, which with the 200 Ohm source makes 2 kOhm a side
xrpp inp outp vss sky130_fd_pr__res_high_po_1p41 l=6.59
xrpn inn outn vss sky130_fd_pr__res_high_po_1p41 l=6.59
* C_P = 20.7 pF less about 2.4 pF of A1 gate capacitance
xcp outp outn sky130_fd_pr__cap_mim_m3_1 w=95.6 l=95.6
.ends rc_pole
