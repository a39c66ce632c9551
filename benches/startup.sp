bias start-up: supply ramp with en high, then en low and high
.include levels.sp
.include frame_static.sp

* supply and en ramp together from 1 us; en low from 20 to 30 us
vdd vdd 0 pwl(0 0 1u 0 2u {vdd})
ven en 0 pwl(0 0 1u 0 2u {vdd} 20u {vdd} 20.002u 0 30u 0 30.002u {vdd})

.control
save @m.xchan.xbias.xm4.msky130_fd_pr__nfet_01v8_lvt[id] en vdd
* The internal step is capped at 20 ns rather than the 5 ns print step; the
* start-up times move by 3 % or less at tt (0.111 to 0.114 us after enable).
tran 5n 40u 0 20n
let core = @m.xchan.xbias.xm4.msky130_fd_pr__nfet_01v8_lvt[id]
set wr_singlescale
set wr_vecnames
wrdata startup.dat core
.endc
.end
