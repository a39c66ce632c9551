* static logic levels: gain selects, code, cal and strobe (supply and en are the deck's)
.include static_code.sp
.param s12=1 s3=1
vsel12 sel12 0 {s12*vdd}
vsel3 sel3 0 {s3*vdd}
