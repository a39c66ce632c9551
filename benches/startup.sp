bias start-up: supply ramp with en high, then en low and high
.include levels.sp
.include frame_static.sp
.options klu

* supply and en ramp together from 1 us; en low from 20 to 30 us
vdd vdd 0 pwl(0 0 1u 0 2u {vdd})
ven en 0 pwl(0 0 1u 0 2u {vdd} 20u {vdd} 20.002u 0 30u 0 30.002u {vdd})

* One string of R_B at this corner. Each of the bias's four strings carries one unit's
* current, read from the drop across them, which needs no device name inside the leaf.
.include rb_string.sp
xrb rt rb 0 rb_string
vrt rt 0 0.1
vrb rb 0 0

.control
save xchan.xbias.s2 vrb#branch en vdd
* The internal step is capped at 20 ns rather than the 5 ns print step; the
* start-up times move by 3 % or less at tt (0.111 to 0.114 us after enable).
tran 5n 40u 0 20n
let core = (v(vdd) - v(xchan.xbias.s2)) * i(vrb) / 0.1
set wr_singlescale
set wr_vecnames
wrdata startup.dat core
.endc
.end
