gain changes with a 15 MHz blocker at the input, each beside a twin run without them
.include levels.sp
.include source.sp
.include static_code.sp
.options reltol=1e-4 klu

vdd vdd 0 {vdd}
ven en 0 {vdd}
.include vcm_source.sp

* 100 mV peak differential through 200 Ohm a side
vd vd 0 sin(0 0.1 15meg)
xsource vd vcm_ref inp inn source

* 30 dB, then 18 dB from 0.6 us and 30 dB again from 2.2 us
vsel12 sel12 0 pulse({vdd} 0 0.6u 2n 2n 1.6u 1)
vsel3 sel3 0 {vdd}

xchan vdd 0 en inp inn vcm outp outn sel12 sel3 d0 d1 d2 d3 d4 d5 d6 cal cmp_clk cmp_q lofcal_channel
clp outp 0 1p
cln outn 0 1p

.csparam high = {vdd}

.control
save outp outn sel12 vd
set wr_singlescale
set wr_vecnames

* The step is capped at 2 ns, a thirtieth of the blocker's period.
tran 0.5n 3.5u 0 2n
let vout = v(outp) - v(outn)
wrdata blocker_change.dat vout v(sel12) v(vd)

* the twin, held at 30 dB
alter @vsel12[pulse] = [ $&high $&high 0.6u 2n 2n 1.6u 1 ]
tran 0.5n 3.5u 0 2n
let vout = v(outp) - v(outn)
wrdata blocker_hold.dat vout v(sel12) v(vd)
.endc
.end
