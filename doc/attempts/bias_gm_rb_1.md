# bias_gm_rb, attempt 1: cascode on the K side

What changed: the four K-side units of the beta multiplier in spice/lofcal_bias.sp got a cascode (xm2e, L = 0.5 um), gated from a copy of itself in series with the diode-connected unit (xm1e). Before it, the K-side units' drain-source voltage followed vdd through the nMOS diode while the unit's did not, and channel-length modulation at L = 1 um moved the effective K.

Command: `signoff sim benches/crossings.toml bias --corner ff_cold_1v98_rchigh --samples 0` (one bench of `make crossings`, schematic of lofcal_bias).

Figure: gm*R_B (`bias.gm_rb`) went from 1.69 to 1.40 at ff_cold_1v98_rchigh, against at most 1.365. Over the locked corners it reads 1.27 to 1.30. The cascode was kept.
