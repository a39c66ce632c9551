channel THD at 0.5 V peak differential output, 200 kHz, at 30, 18 and 6 dB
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
  * selects: both high at 30 dB, sel3 alone at 18 dB, neither at 6 dB
  let level12 = high*($gain eq 30)
  let level3 = high*($gain gt 6)
  alter vsel12 dc = $&level12
  alter vsel3 dc = $&level3

  * input for 0.5 V at the output, from the small-signal gain at 200 kHz
  ac lin 1 200k 200k
  let amplitude = 0.5/mag(v(outp) - v(outn))
  alter @vd[sin] = [ 0 $&amplitude 200k ]

  * The start-up settles within 2 us. Data from 2.8 us hold the last whole period, 3 to 8 us.
  tran 10n 8u 2.8u 10n
  let vout = v(outp) - v(outn)
  wrdata thd_{$gain}.dat vout v(vd)
end
.endc
.end
