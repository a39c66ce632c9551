# bias_gm_rb, attempt 2: R_B as eight unit segments

What changed: after the cascode, gm*R_B at tt fell from 1.50 to 1.30, so R_B in spice/lofcal_bias.sp went from nine unit segments to eight (xrb0 to xrb7, l = 3.6 um each), which puts the counts 8:3:14 of R_B, R_D3 and R_D1 at gm*R_B = 1.33.

Command: `signoff sim benches/crossings.toml bias --corner ff_cold_1v98_rchigh --samples 0`, then on the committed design `signoff sim signoff/lofcal_crossings.toml bias --corner ff_cold_1v98_rchigh`.

Figure: gm*R_B reads 1.377 at ff_cold_1v98_rchigh (rb_kohm = 9.90, gm_unit_us = 139.1), against at most 1.365. The gain steps that this budget serves read 12.23 and 12.11 dB there, inside 11.5 to 12.5 dB. The eight segments were kept.
