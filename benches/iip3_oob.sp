channel out-of-band IIP3 with tones at 10 and 20.2 MHz (IM3 at 0.2 MHz), at 30 dB
.include levels.sp
.include large_signal_frame.sp
.options klu

vd1 vd vd2 dc 0 ac 1 sin(0 0 10meg)
vd2 vd2 0 dc 0 sin(0 0 20.2meg)

.control
save outp outn vd
set wr_singlescale
set wr_vecnames

* in-band gain at the IM3 product
ac lin 3 0.1meg 0.3meg
let response = mag(v(outp) - v(outn))
wrdata iip3_oob_ac.dat response

* each tone's EMF, V peak differential
foreach amplitude 0.1 0.2
  alter @vd1[sin] = [ 0 $amplitude 10meg ]
  alter @vd2[sin] = [ 0 $amplitude 20.2meg ]
  * Common period 5 us. The IM3 product settles within 2.5 us, so data from 2.3 us hold 2.5 to 7.5 us.
  tran 1n 7.5u 2.3u 1n
  let vout = v(outp) - v(outn)
  wrdata iip3_oob_{$amplitude}.dat vout v(vd)
end
.endc
.end
