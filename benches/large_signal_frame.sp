* channel frame for tone inputs: 200 Ohm sources, 1 pF loads and static levels; the deck drives vd
.include source.sp
.include static_levels.sp

vdd vdd 0 {vdd}
ven en 0 {vdd}
.include vcm_source.sp
xsource vd vcm_ref inp inn source

xchan vdd 0 en inp inn vcm outp outn sel12 sel3 d0 d1 d2 d3 d4 d5 d6 cal cmp_clk cmp_q lofcal_channel
clp outp 0 1p
cln outn 0 1p
