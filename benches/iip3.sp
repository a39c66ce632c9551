channel in-band IIP3 with tones at 1 and 1.25 MHz (IM3 at 0.75 and 1.5 MHz), at 30, 18 and 6 dB
.include levels.sp
.include large_signal_frame.sp
.options klu

* two tones of equal amplitude in series; the ac analysis drives the first alone
vd1 vd vd2 dc 0 ac 1 sin(0 0 1meg)
vd2 vd2 0 dc 0 sin(0 0 1.25meg)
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

  * gain at the tones and at the IM3 products, 0.25 MHz apart
  ac lin 9 0.25meg 2.25meg
  let response = mag(v(outp) - v(outn))
  wrdata iip3_{$gain}_ac.dat response
  let unit = 1/response[3]
  set ac_plot = $curplot

  * each tone 0.1, 0.14 and 0.2 V at the output
  foreach output 0.1 0.141 0.2
    let amplitude = $output*{$ac_plot}.unit
    alter @vd1[sin] = [ 0 $&amplitude 1meg ]
    alter @vd2[sin] = [ 0 $&amplitude 1.25meg ]
    * Common period 4 us. Data from 2.8 us hold 3 to 7 us.
    tran 10n 7u 2.8u 10n
    let vout = v(outp) - v(outn)
    wrdata iip3_{$gain}_{$output}.dat vout v(vd)
  end
end
.endc
.end
