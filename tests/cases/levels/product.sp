* a small level for the comparison's own tests
.subckt stage vdd vss in out
xa vdd vss in mid amp
xb vdd vss mid out amp
xr mid out vss sky130_fd_pr__res_high_po_1p41 l=10
cw mid vss 10f
.ends stage
