* differs from product.sp: the probe holds 0.1 V
.subckt stage vdd vss in out
xa vdd vss in drv amp
xb vdd vss mid out amp
vprobe mid drv 0.1
iprobe 0 mid dc 0
xr mid out vss sky130_fd_pr__res_high_po_1p41
+ l=10
cw mid vss 10f
.ends stage
