# bias_gm_rb, attempt 4: the beta multiplier four units wide

What changed: every device of the beta multiplier in spice/lofcal_bias.sp grew fourfold at the unit's current density (four diode units, sixteen K units, both cascodes and the nMOS mirror four times as wide, R_B as four parallel strings of its eight segments), which halves the bias's own threshold mismatch. The K ratio, gm*R_B of a unit and the segment counts are as before.

Command: `signoff sim signoff/lofcal_crossings.toml bias --corner ff_cold_1v98_rchigh`, schematic bias, then `signoff run signoff/lofcal_crossings.toml` with the drawn bias extracted.

Figure: gm*R_B reads 1.381 on the schematic and 1.372 on the drawn bias's extraction at ff_cold_1v98_rchigh (1.377 with the single-width bias), against at most 1.365. The supply term sits in the nMOS mirror's channel-length modulation, which the wider devices do not change, so the row stays out of reach.
