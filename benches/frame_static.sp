* bench frame: 200 Ohm sources, 1 pF loads and static logic levels (supply, en and the levels are the deck's)
.param vos=0 code=64 cal=0 s12=1 s3=1 clk=0

vcm vcm 0 0.5

* differential input vd plus the applied offset vos, at vcm
vd vd 0 dc 0 ac 1
eip ip0 vcm vd 0 0.5
ein in0 vcm vd 0 -0.5
vosp ip ip0 {vos/2}
vosn in in0 {-vos/2}
rsp ip inp 200
rsn in inn 200

xchan vdd 0 en inp inn vcm outp outn sel12 sel3 d0 d1 d2 d3 d4 d5 d6 cal cmp_clk cmp_q lofcal_channel
clp outp 0 1p
cln outn 0 1p

vsel12 sel12 0 {s12*vdd}
vsel3 sel3 0 {s3*vdd}
vcal cal 0 {cal*vdd}
vclk cmp_clk 0 {clk*vdd}
vb0 d0 0 {vdd*(code - 2*floor(code/2))}
vb1 d1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 d2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb3 d3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vb4 d4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vb5 d5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vb6 d6 0 {vdd*floor(code/64)}
