* bench frame: 200 Ohm sources, 1 pF loads and static logic levels (supply, en and the levels are the deck's)
.include source.sp
.include static_levels.sp
.param vos=0

.include vcm_source.sp
vd vd 0 dc 0 ac 1
xsource vd vcm_ref inp inn source vos={vos}

xchan vdd 0 en inp inn vcm outp outn sel12 sel3 d0 d1 d2 d3 d4 d5 d6 cal cmp_clk cmp_q lofcal_channel
clp outp 0 1p
cln outn 0 1p
