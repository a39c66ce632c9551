I/Q pair: gain and phase imbalance at the three gains
.include levels.sp
.include frame_iq_static.sp
vdd vdd 0 {vdd}
ven en 0 {vdd}

.control
set wr_singlescale
set wr_vecnames

* Each setting is one sweep, and the selects are static sources, so alter needs no
* reset and the deck is expanded once. Imbalances are Q against I: the gain as the
* ratio in dB at 1 kHz, where the response equals DC within 1e-6 dB, the phase as the
* ratio's angle at 1.92 MHz, and the -3 dB bandwidth in percent.
foreach setting 30 18 6
  if $setting = 18
    alter vsel12 dc = 0
  end
  if $setting = 6
    alter vsel3 dc = 0
  end
  ac dec 40 1e3 10e6
  let h_i = v(outp_i) - v(outn_i)
  let h_q = v(outp_q) - v(outn_q)
  let g_i = db(h_i)
  let g_q = db(h_q)
  let ratio_db = db(h_q/h_i)
  let ratio_deg = 180/pi*ph(h_q/h_i)
  meas ac gain_i_{$setting}_db find g_i at=1e3
  meas ac gain_q_{$setting}_db find g_q at=1e3
  meas ac gain_imbalance_{$setting}_db find ratio_db at=1e3
  meas ac phase_imbalance_{$setting}_deg find ratio_deg at=1.92e6
  wrdata iq_gain_{$setting}.data g_i g_q ratio_db ratio_deg
end

* bandwidths at 30 dB, from the first sweep
setplot ac1
meas ac f3db_i when g_i=gain_i_30_db-3 fall=1
meas ac f3db_q when g_q=gain_q_30_db-3 fall=1
let f3db_i_mhz = f3db_i/1e6
let f3db_q_mhz = f3db_q/1e6
let bandwidth_imbalance_pct = (f3db_q/f3db_i - 1)*100
print f3db_i_mhz f3db_q_mhz bandwidth_imbalance_pct
.endc
.end
