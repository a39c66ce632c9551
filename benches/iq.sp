I/Q pair with its logic, zero input: calibration, then gain 30, 18, 6, 18, 30 dB
.param ttest=43u vos_i=0 vos_q=0
.include frame_iq_logic.sp

* gain 0, 1, 2, 1, 0 from 20 us, as in the channel bench
vgain1 gain1 0 pwl(0 0 25u 0 25.002u {vdd} 30u {vdd} 30.002u 0)
vgain0 gain0 0 pwl(0 0 20u 0 20.002u {vdd} 25u {vdd} 25.002u 0 30u 0 30.002u {vdd} 35u {vdd} 35.002u 0)
.end
