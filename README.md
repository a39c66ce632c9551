# lofcal_baseband

lofcal_baseband is one I/Q baseband channel of a direct-conversion cellular
receiver on SKY130. The mixer output passes a passive RC pole, the
variable-gain transconductor A1 and a Tow-Thomas biquad, which together form a
third-order lowpass with its corner near 1.92 MHz. At enable the channel trims
its own DC offset: a successive-approximation search sets a 7-bit current DAC
at A1's output until a StrongARM comparator at the channel output sees zero.
The gain then steps between 30, 18 and 6 dB without disturbing that trim,
because A1 switches the inputs of its 12:3:1 pMOS pairs to the common mode and
never changes a bias current. A constant-gm bias sets every pair's gm against
a kit resistor, so the gain follows the filter resistors.

```
          R_P             A1 (pairs 12:3:1)          op-amp 1          op-amp 2
 inp ──/\/\──┬──► pp ─► ┌──────────────────┐ sp,sn ┌──────────┐ o1 ┌──────────┐ outp,outn
 inn ──/\/\──┤    pn ─► │ pair 12  sel12   │──────►│ C1 ‖ R_Q │─R2─►│    C2    │───┬──► ADC
             C_P        │ pair 3   sel3    │   ▲   └──────────┘    └──────────┘   │
 vcm ─────────────────► │ pair 1           │   │◄────────── R_FB (crossed) ──────┤
                        └──────────────────┘   │                                 ▼
 lofcal_bias ── vbp, ib_* ─────────► trim_dac (d6..d0, cal), a1_load    comparator ─► cmp_q
                                                      ▲                      ▲
                             lofcal_ctrl (SAR, sequencer, gain) ─────────────┘ cmp_clk
```

The circuits are hand-written SPICE for ngspice 45 (`spice/`, one block a
file), the calibration logic is synthesisable SystemVerilog (`rtl/`) that runs
inside the transistor benches through d_cosim and Verilator, and the benches
are plain ngspice decks (`benches/`).

## Results

All figures come from the schematic (no layout is drawn yet), from the run
`signoff run signoff/lofcal_baseband.toml` on this commit's design. The bench
is named in each row; "corners" means tt (1.8 V, 27 C), ss_cold (1.62 V,
-40 C, resistors and capacitors high) and ff_hot (1.98 V, 85 C, low), and
"mismatch" 20 fixed-seed samples at tt.

| Figure | Limit | tt | Worst over corners | Mismatch (20 samples) | Bench |
|---|---|---|---|---|---|
| Residual offset after trim, zero input | within +-1000 uV | 273 uV | -324 uV (ff_hot) | -249 to 262 uV | channel |
| Residual with -20 mV applied | within +-1000 uV | 31 uV | | | channel_offset |
| Residual with -10 / +10 mV applied | within +-1000 uV | 117 / -117 uV | 140 uV (ss_cold, +10 mV) | | channel_offset |
| Residual with -24 mV applied, ss_cold | within +-1000 uV | | 118 uV | | channel_offset |
| Output step at the gain changes | at most 10 mV | 0.0002 mV | 0.0004 mV | at most 0.14 mV | channel |
| Gain step 30 to 18 dB | 11.5 to 12.5 dB | 12.12 dB | 11.92 to 12.20 dB | 11.91 to 12.34 dB | ac |
| Gain step 18 to 6 dB | 11.5 to 12.5 dB | 12.07 dB | 11.95 to 12.11 dB | 11.96 to 12.15 dB | ac |
| Max gain, DC | | 30.06 dB | | | ac |
| Attenuation at 5 MHz | at least 15 dB | 24.9 dB | 19.1 dB (ff_hot) | | ac |
| Input-referred noise, 10 kHz to 1.92 MHz | at most 30 uVrms | 20.2 uVrms | 20.2 uVrms | | noise |
| Calibration time from enable | at most 20 us | 15.8 us | 15.8 us | | channel |
| Power after calibration | at most 7 mW | 3.33 mW | | | channel |
| Phase margin, op-amp 1 / op-amp 2 loops | at least 45 deg | 103 / 96 deg | 98 / 91 deg | | stability |
| Phase margin, op-amp 1 / op-amp 2 CMFB | at least 45 deg | 66 / 68 deg | 65 / 67 deg | | stability |
| Phase margin, A1 common-mode loop | at least 45 deg | 88 deg | 87 deg | | stability |
| Bias start-up after the supply ramp | at most 5 us | 0.90 us | 1.00 us | | startup |
| Bias start-up after enable | at most 5 us | 0.11 us | 0.13 us | | startup |
| Residual at -40 C after a 27 C trim (stretch) | within +-1000 uV | | | -223 to 382 uV | drift |
| Residual at 85 C after a 27 C trim (stretch) | within +-1000 uV | | | -303 to 265 uV | drift |

The zero-input residual sits near half an LSB by construction. The DAC's
differential current is an odd number of units, so with no offset the search
ends one unit, half an LSB, from zero (0.27 mV input-referred at tt).

Not built yet, and listed in `signoff/pending`: the real-number model and its
agreement with the transistors, the logic testbench and reset test, the
logic's flow, the drawn A1 core with its analog configuration, the datasheet
and the four planted faults.

The waveform below is the channel bench at tt: calibration from enable at
2.2 us to done near 18 us, then the gain changes and a 1 mV gain test step at
43 us. It was made by `doc/plot_channel.py` from that run, the same plot that
`make sim` writes to `build/`.

![channel at tt](doc/channel_tt.png)

## Use

Two commands do everything, set-up included:

| Command | What it does |
|---|---|
| `make sim` | builds the logic for d_cosim, runs the whole channel at tt (calibration, then 30, 18, 6, 18, 30 dB), prints its figures and writes a waveform plot to `build/channel_tt.png`. `make sim CORNER=ss_cold` runs another corner. |
| `make test` | builds everything from source, runs the tests of our own measurement code, then `signoff run` on `signoff/lofcal_baseband.toml`, and prints `signoff/pending`. |

Tools needed: ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus
Verilog, the sky130A kit under `$PDK_ROOT`, Python 3 with venv (the Makefile
installs pytest and matplotlib into `build/venv`), and `signoff`, the
project's sign-off command. signoff's last line is its verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | blocks lofcal_bias, a1_core, a1_switch_drive, a1_load, trim_dac, opamp_fd, comparator; levels tow_thomas and lofcal_channel |
| `rtl/` | lofcal_ctrl and its d_cosim wrapper |
| `benches/` | the ngspice decks, the trim-drift command bench and the measurement code |
| `signoff/` | the configuration, the exact copy of the locked limits, the pending list |
| `tests/` | tests of the measurement code |
| `doc/` | design review, design notes, plot script |
