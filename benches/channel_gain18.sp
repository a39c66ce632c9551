whole channel with its logic, 18 dB requested from enable, then 30 dB before the gain test step
.param ttest=31u
.include frame_logic.sp

* gain 1 from the start, so the selects move as soon as the logic releases them, then 0 at 25 us
vgain1 gain1 0 0
vgain0 gain0 0 pwl(0 {vdd} 25u {vdd} 25.002u 0)
.end
