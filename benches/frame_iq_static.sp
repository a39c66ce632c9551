* bench frame: the I/Q pair on 200 Ohm sources, 1 pF loads and static logic levels, one code for both
.include source.sp
.include static_levels.sp

.include vcm_source.sp
vd vd 0 dc 0 ac 1
xsource_i vd vcm_ref inp_i inn_i source
xsource_q vd vcm_ref inp_q inn_q source

xiq vdd 0 en vcm inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q sel12 sel3
+ d0 d1 d2 d3 d4 d5 d6 d0 d1 d2 d3 d4 d5 d6 cal cmp_clk cmp_q_i cmp_q_q lofcal_iq
clp_i outp_i 0 1p
cln_i outn_i 0 1p
clp_q outp_q 0 1p
cln_q outn_q 0 1p
