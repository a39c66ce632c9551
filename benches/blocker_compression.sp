small in-band tone (1 MHz, 1 mV) with and without a 15 MHz blocker, at 30 dB
.include levels.sp
.include large_signal_frame.sp
.options klu

vd1 vd vd2 dc 0 ac 1 sin(0 1m 1meg)
vd2 vd2 0 dc 0 sin(0 0 15meg)

.control
save outp outn vd
set wr_singlescale
set wr_vecnames

* blocker EMF, V peak differential; 0 is the tone alone
foreach blocker 0 0.1 0.2 0.4 0.6 0.8 1
  alter @vd2[sin] = [ 0 $blocker 15meg ]
  * Common period 1 us. The tone settles within 2 us of the blocker's start, so data from 1.9 us hold 2 to 3 us.
  tran 1n 3u 1.9u 1n
  let vout = v(outp) - v(outn)
  wrdata blocker_{$blocker}.dat vout v(vd)
end
.endc
.end
