# bias_gm_rb, attempt 3: a longer nMOS mirror

What changed: the bias core's nfet_01v8_lvt mirror (xm3, xm4 in spice/lofcal_bias.sp) at L = 8 um rather than 4 um, to cut the remaining supply term, about 4 % of gm*R_B from 1.62 to 1.98 V at tt. That term comes from the mirror: the copy's drain follows vdd and the left branch's current rises 1.5 % against the right one's.

Command: `signoff sim benches/crossings.toml bias --corner ff_cold_1v98_rchigh --samples 0` with the longer mirror.

Figure: gm*R_B stayed at 1.38 at ff_cold_1v98_rchigh. The kit's nfet_01v8_lvt shows the same 2 % of channel-length modulation at L = 8 um as at 4 um, so the change was taken back. A cascode on the copy side does not fit: at 1.62 V and -40 C it has 0.36 V of headroom.
