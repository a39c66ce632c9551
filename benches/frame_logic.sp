* bench frame: the channel run by its logic, zero input through 200 Ohm, 1 pF loads
.include levels.sp
.include logic.sp
.include source.sp
.param vos=0
* the comparator's last decisions need a tight tolerance
.options reltol=1e-4 klu

vdd vdd 0 {vdd}
.include vcm_source.sp

* input offset vos, then a 1 mV gain test step at the end of the run
vd vd 0 pwl(0 0 {ttest} 0 {ttest+10n} 1m)
xsource vd vcm_ref inp inn source vos={vos}

xchan vdd 0 en inp inn vcm outp outn sel12 sel3 d0 d1 d2 d3 d4 d5 d6 cal cmp_clk cmp_q lofcal_channel
clp outp 0 1p
cln outn 0 1p

* the run ends 2.5 us after the gain test step
.csparam tstop = {ttest+2.5u}
.control
save outp outn en done sel12 sel3 vd vdd#branch
* The internal step is capped at 20 ns rather than the 5 ns print step. The
* output is filtered near 2 MHz, and at tt, ss_cold and ff_hot the figures agree
* with a 5 ns cap within 0.4 % (step_mv) or exactly, in a third of the time.
tran 5n $&tstop 0 20n
let vout = v(outp) - v(outn)
let idd = i(vdd)
set wr_singlescale
set wr_vecnames
wrdata channel.dat vout v(vd) v(en) v(done) v(sel12) v(sel3) idd
.endc
