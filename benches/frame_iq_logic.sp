* bench frame: the I/Q pair run by its logic, input offsets through 200 Ohm, 1 pF loads
.include levels.sp
.include logic_iq.sp
.include source.sp
* The comparator's last decisions need a tight tolerance. KLU needs more DC
* iterations than the default for the pair's operating point at ss_cold.
.options reltol=1e-4 klu itl1=500

vdd vdd 0 {vdd}
.include vcm_source.sp

* input offsets, then a 1 mV gain test step into both channels at the end of the run
vd vd 0 pwl(0 0 {ttest} 0 {ttest+10n} 1m)
xsource_i vd vcm_ref inp_i inn_i source vos={vos_i}
xsource_q vd vcm_ref inp_q inn_q source vos={vos_q}

xiq vdd 0 en vcm inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q sel12 sel3
+ di0 di1 di2 di3 di4 di5 di6 dq0 dq1 dq2 dq3 dq4 dq5 dq6 cal cmp_clk cmp_q_i cmp_q_q lofcal_iq
clp_i outp_i 0 1p
cln_i outn_i 0 1p
clp_q outp_q 0 1p
cln_q outn_q 0 1p

* the run ends 2.5 us after the gain test step, on the channel bench's 20 ns step cap
.csparam tstop = {ttest+2.5u}
.control
save outp_i outn_i outp_q outn_q en done sel12 sel3 vd vdd#branch
tran 5n $&tstop 0 20n
let vout_i = v(outp_i) - v(outn_i)
let vout_q = v(outp_q) - v(outn_q)
let idd = i(vdd)
set wr_singlescale
set wr_vecnames
wrdata iq.dat vout_i vout_q v(vd) v(en) v(done) v(sel12) v(sel3) idd
.endc
