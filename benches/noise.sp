input-referred noise at max gain, 10 kHz to 1.92 MHz
.include frame_static.sp
vdd vdd 0 {vdd}
ven en 0 {vdd}

* a lone poly resistor: its noise shows that the kit's res_high_po is noisy in .noise
xrcheck rc 0 0 sky130_fd_pr__res_high_po w=1 l=29.5
ircheck 0 rc dc 0 ac 1

.control
noise v(outp,outn) vd dec 20 10e3 1.92e6
setplot noise2
let inoise_uv = inoise_total*1e6
print inoise_uv

* 10 kOhm gives 12.9 nV/rtHz at 27 C
noise v(rc) ircheck lin 2 100e3 101e3
setplot noise3
let rpoly_nv = sqrt(onoise_spectrum[0])*1e9
print rpoly_nv
.endc
.end
