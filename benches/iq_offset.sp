I/Q pair with its logic, +10 mV at I and -10 mV at Q: calibration only
* offsets of opposite sign, so the two searches take different decisions
.param ttest=22u vos_i=0.01 vos_q=-0.01
.include frame_iq_logic.sp

vgain1 gain1 0 0
vgain0 gain0 0 0
.end
