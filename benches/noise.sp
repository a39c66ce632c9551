input-referred noise at max gain, 10 kHz to 1.92 MHz
.include levels.sp
.include frame_static.sp
vdd vdd 0 {vdd}
ven en 0 {vdd}

* a lone poly resistor near 10 kOhm, against a plain resistor of the same value at the same temperature
xrcheck rc 0 0 sky130_fd_pr__res_high_po_1p41 l=42.2
ircheck 0 rc dc 1u ac 1
rref rr 0 10k
irref 0 rr dc 0 ac 1

.control
noise v(outp,outn) vd dec 20 10e3 1.92e6
setplot noise2
let inoise_uv = inoise_total*1e6
print inoise_uv

* onoise_spectrum is already in V/rtHz; 10 kOhm gives 12.9 nV/rtHz at 27 C
op
let rpoly_kohm = v(rc)/1e-6/1e3
print rpoly_kohm
alter rref = rpoly_kohm*1e3
noise v(rc) ircheck lin 2 100e3 101e3
setplot previous
let rpoly_nv = onoise_spectrum[0]*1e9
set poly_plot = $curplot
noise v(rr) irref lin 2 100e3 101e3
setplot previous
let rplain_nv = onoise_spectrum[0]*1e9
let rpoly_nv = {$poly_plot}.rpoly_nv
let rpoly_ratio = rpoly_nv/rplain_nv
print rpoly_nv rplain_nv rpoly_ratio

* density curve to 10 MHz, in a sweep of its own so that inoise_uv still ends at the band edge
noise v(outp,outn) vd dec 20 10e3 10e6
setplot previous
set wr_singlescale
set wr_vecnames
wrdata inoise.data inoise_spectrum
.endc
.end
