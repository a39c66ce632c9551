* One of lofcal_bias's four R_B strings, eight unit segments as drawn there
.subckt rb_string top bottom vss
xr0 top r1 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xr1 r1 r2 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xr2 r2 r3 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xr3 r3 r4 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xr4 r4 r5 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xr5 r5 r6 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xr6 r6 r7 vss sky130_fd_pr__res_high_po_1p41 l=3.6
xr7 r7 bottom vss sky130_fd_pr__res_high_po_1p41 l=3.6
.ends rb_string
