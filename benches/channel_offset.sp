channel with its logic and an input offset vos: calibration only
.param ttest=22u
.include frame_logic.sp

vgain1 gain1 0 0
vgain0 gain0 0 0

.control
save outp outn en done sel12 sel3 vd vdd#branch
tran 5n 24.5u
let vout = v(outp) - v(outn)
let idd = i(vdd)
set wr_singlescale
set wr_vecnames
wrdata channel.dat vout v(vd) v(en) v(done) v(sel12) v(sel3) idd
.endc
.end
