channel with its logic and an input offset vos: calibration only
.param ttest=22u
.include frame_logic.sp

vgain1 gain1 0 0
vgain0 gain0 0 0
.end
