I/Q pair: gain and phase imbalance at the three gains
.include levels.sp
.include frame_iq_static.sp
vdd vdd 0 {vdd}
ven en 0 {vdd}
* KLU solves each operating point in about a third of the time, with the same figures
.options klu

.control
* Imbalances are Q against I: the gain as the ratio in dB at 1 kHz, where the
* response equals DC within 1e-6 dB, the phase as the ratio's angle at 1.92 MHz
* and the -3 dB bandwidth in percent. Each setting is one sweep after an alter,
* and the selects are static sources, so the deck is expanded once.
foreach setting 30 18 6
  if $setting = 18
    alter vsel12 dc = 0
  end
  if $setting = 6
    alter vsel3 dc = 0
  end
  ac dec 40 1e3 4e6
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
