channel output compression at 200 kHz, input amplitude swept at 30, 18 and 6 dB
.include levels.sp
.include large_signal_frame.sp
.options klu

vd vd 0 dc 0 ac 1 sin(0 0 200k)
.csparam high = {vdd}

.control
save outp outn vd
set wr_singlescale
set wr_vecnames

foreach gain 30 18 6
  let level12 = high*($gain eq 30)
  let level3 = high*($gain gt 6)
  alter vsel12 dc = $&level12
  alter vsel3 dc = $&level3

  * input for 1 V at the output if the channel stayed linear
  ac lin 1 200k 200k
  let unit = 1/mag(v(outp) - v(outn))
  set ac_plot = $curplot

  * 0.1 V for the small-signal gain, then 1 dB steps from 0.63 to 2.5 V. At ss_cold the outputs'
  * common mode rides up at large swings and the 1 dB point at 30 dB lies above 1.5 V.
  foreach output 0.1 0.631 0.708 0.794 0.891 1 1.122 1.259 1.413 1.585 1.778 1.995 2.239 2.512
    let amplitude = $output*{$ac_plot}.unit
    alter @vd[sin] = [ 0 $&amplitude 200k ]
    tran 50n 8u 2.8u 50n
    let vout = v(outp) - v(outn)
    wrdata compression_{$gain}_{$output}.dat vout v(vd)
  end
end
.endc
.end
