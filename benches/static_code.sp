* static logic levels: code, cal and strobe
.param code=64 cal=0 clk=0
vcal cal 0 {cal*vdd}
vclk cmp_clk 0 {clk*vdd}
vb0 d0 0 {vdd*(code - 2*floor(code/2))}
vb1 d1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 d2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb3 d3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vb4 d4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vb5 d5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vb6 d6 0 {vdd*floor(code/64)}
