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

The figures below come from `signoff run signoff/lofcal_baseband.toml` in
`.ci/run` on a clean clone of this design, which ended in `SIGNOFF PASS`.
Every bench that contains the A1 core (`channel`, `channel_offset`,
`channel_gain18`, `ac`, `noise`, `stability`, `startup`, `drift`, `model`)
simulates its extracted layout with the other blocks as schematics;
that is "extracted core" in the Source column. The block benches (`bias`,
`opamp`, `dac`, `comparator`, `switch_drive`, `cosim`) run schematics alone.
"Corners" means tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and
capacitors high) and ff_hot (1.98 V, 85 C, low), and "mismatch" 20
fixed-seed samples at tt.

| Figure | Limit | tt | Over the corners | Mismatch (20 samples) | Bench | Source |
|---|---|---|---|---|---|---|
| Residual offset after trim, zero input | within +-1000 uV | 271 uV | -317 to 271 uV | -333 to 307 uV | channel | extracted core |
| Residual with -20 mV applied | within +-1000 uV | -167 uV | | | channel_offset | extracted core |
| Residual with -10 / +10 mV applied | within +-1000 uV | | -162 to 162 uV | | channel_offset | extracted core |
| Residual with -24 mV applied, ss_cold | within +-1000 uV | | -221 uV | | channel_offset | extracted core |
| Output step at the gain changes | at most 10 mV | 0.44 mV | 0.36 to 0.53 mV | 0.42 to 0.46 mV | channel | extracted core |
| Output step, 18 dB requested from enable | at most 10 mV | 0.064 mV | 0.064 to 0.070 mV | | channel_gain18 | extracted core |
| Gain step 30 to 18 dB | 11.5 to 12.5 dB | 12.00 dB | 11.89 to 12.02 dB | 11.69 to 12.15 dB | ac | extracted core |
| Gain step 18 to 6 dB | 11.5 to 12.5 dB | 12.00 dB | 11.93 to 12.01 dB | 11.86 to 12.05 dB | ac | extracted core |
| DC gain at max gain, with its sign | 28 to 36 | 31.0 | 30.2 to 31.0 | | ac | extracted core |
| Attenuation at 5 MHz | at least 15 dB | 25.0 dB | 19.1 to 30.2 dB | | ac | extracted core |
| Input-referred noise, 10 kHz to 1.92 MHz | at most 30 uVrms | 20.4 uVrms | 20.0 to 20.4 uVrms | | noise | extracted core |
| Calibration time from enable | at most 20 us | 18.3 us | 18.3 us | | channel | extracted core |
| Power after calibration | at most 7 mW | 3.21 mW | | | channel | extracted core |
| Phase margin, op-amp 1 / op-amp 2 loops | at least 45 deg | 100 / 95 deg | 96 / 90 deg worst | | stability | extracted core |
| Crossover over f_rc, op-amp 1 / op-amp 2 | 25 to 66 | 40.9 / 48.8 | 35.7 to 51.0 | | stability | extracted core |
| Phase margin, op-amp 1 / op-amp 2 CMFB | at least 45 deg | 67 / 69 deg | 66 / 68 deg worst | | stability | extracted core |
| Phase margin, A1 common-mode loop | at least 45 deg | 88 deg | 87 deg worst | | stability | extracted core |
| Bias start-up after the supply ramp | at most 5 us | 0.91 us | 1.02 us worst | | startup | extracted core |
| Bias start-up after enable | at most 5 us | 0.11 us | 0.12 us worst | | startup | extracted core |
| gm*R_B of the A1 unit | 1.235 to 1.365 | 1.30 | 1.27 to 1.30 | | bias | schematic |
| Residual at -40 C after a 27 C trim (stretch) | within +-1000 uV | | | -339 to 495 uV | drift | extracted core |
| Residual at 85 C after a 27 C trim (stretch) | within +-1000 uV | | | -342 to 300 uV | drift | extracted core |

The zero-input residual sits near half an LSB by construction. The DAC's
differential current is an odd number of units, so with no offset the search
ends one unit, half an LSB, from zero (0.27 mV input-referred at tt).

The real-number model, the logic and its flow are judged in the same run:

| Figure | Limit | tt | ss_cold | ff_hot | Bench | Source |
|---|---|---|---|---|---|---|
| Model gain at 30 dB against the transistors | at most 0.5 dB | 0.001 dB | 0.001 dB | 0.003 dB | model | model and extracted core |
| Model calibration sweep, failures of 45 offsets | 0 (own row) | 0 | 0 | 0 | model | model with lofcal_ctrl |
| Model calibration sweep, worst residual | within +-1000 uV (own row) | 270 uV | 220 uV | 317 uV | model | model with lofcal_ctrl |
| Logic testbench failures, 26 checks | 0 | 0 | | | logic | lofcal_ctrl and the model, Icarus |
| Outputs unknown in the reset test | 0 | 0 | | | logic | lofcal_ctrl, Icarus |
| Routed slack, slow and fast Liberty corners, 5 % derate | at least 0 ns | 0.31 / 0.10 ns | | | flow | stock OpenROAD flow |
| Routing DRC and antenna violations | 0 | 0 | | | flow | stock OpenROAD flow |

The model takes every parameter from block simulations that its bench runs at
the same corner: A1's Gm at the three settings with its own bias and load, the
RC pole, the biquad in place and the DAC unit. `doc/datasheet.rst` gives them
with the model's gain steps and -3 dB frequency beside the transistors'. Its
calibration sweep found that the first settling rule (0.5 us before the
strobes of bits 2 to 0) let the search end one code off at ss_cold, so every
strobe now comes 1.5 us after the previous decision and calibration ends
18.3 us after enable (`doc/design_notes.rst`).

The same run holds the planted faults, each a patch in `tests/faults/`:

| Fault | Slip | Caught by |
|---|---|---|
| `fault_miller_half` | both Miller capacitors at half area | `opamp1_crossover` |
| `fault_centroid_break` | one unit of pair 12 wired to the other side in the layout | `gain_step_1` |
| `fault_degeneration_half` | two segments of R_D3 in parallel, in the schematic and the layout | `gain_step_1`, and as `fault_degeneration_half_model` the own row `model_step_1` |
| `fault_sar_keep_inverted` | the search's keep decision inverted | `logic_bench` |

The waveform below is the channel bench at tt: calibration from enable at
2.2 us to done near 20.5 us, then the gain changes and a 1 mV gain test step
at 43 us. It was made by `doc/plot_channel.py` from that run (`make plots`),
the same plot that `make sim` writes to `build/`. The datasheet,
`doc/datasheet.rst`, has the channel's pins, timing and curves.

![channel at tt](doc/channel_tt.png)

## The drawn A1 core

The A1 core (pairs, degeneration, tails and input switches) is drawn by
`layout/a1_core.tcl` from the kit's device generators, and make writes the
GDS into `build/layout/`. It measures 169.4 x 124.4 um (0.021 mm2,
`a1_core.area_um2` = 21150 in `signoff run signoff/a1_core.toml`), which
passes Magic's and KLayout's DRC with no error and matches its schematic in
LVS. From bottom to top it holds:

- the R_D array, 19 segments of one unit: a dummy, R_D1 and R_D3 interleaved
  with both centroids on the middle segment, and a dummy;
- the eight input switches in one row, the n side the mirror image of the p
  side;
- pair 12 in two rows of one n-well on s12 (ABBA, rows mirrored, a dummy at
  each end), between two rows of own-well islands for pairs 3 and 1, each
  side split into islands placed about the same centre (pair 1 in half
  units);
- the 30 tail units and their dummies in one vdd well, five rows of nine,
  each group's centroid on the array's centre.

A vss ring of substrate taps surrounds the array. The core's own row runs its
Gm at the three settings on the extracted netlist, biased by lofcal_bias and
loaded by a1_load: both steps lie between 11.89 and 12.02 dB over the corners.
The picture is made by `doc/plot_layout.py` (`make layout-png`).

![A1 core layout](doc/a1_core_layout.png)

## Crossed corners

`make crossings` runs each block's shortest bench once at the crossings that
the specification's ranges allow, outside CI. Its figures are in
`doc/design_notes.rst`, and the two crossings that came closest are kept as
rows in `signoff/lofcal_crossings.toml`, which CI runs. Every specification
row that these short benches measure holds at all four crossings with the
extracted core (the channel's transient benches were not run there): both
gain steps lie between 11.83 and 12.23 dB and the attenuation at 5 MHz is at least 17.0 dB.
One own row is still missed there and stands in `signoff/pending`: gm*R_B
reads 1.377 at ff_cold_1v98_rchigh against the plan's budget of at most 1.365.
Three recorded attempts (its `out_of_reach` list) did not close it, so that
configuration ends in `SIGNOFF OPEN`.

## Use

Two commands do everything, set-up included:

| Command | What it does |
|---|---|
| `make sim` | builds the logic for d_cosim, runs the whole channel at tt (calibration, then 30, 18, 6, 18, 30 dB), prints its figures and writes a waveform plot to `build/channel_tt.png`. `make sim CORNER=ss_cold` runs another corner. |
| `make test` | builds everything from source (the logic for d_cosim and the A1 core's GDS), runs the tests of our own measurement code, then `signoff run` on each configuration in `signoff/` (`lofcal_baseband`, `a1_core`, `lofcal_crossings`), and prints `signoff/pending`. |

`make flow` runs the OpenROAD flow on lofcal_ctrl alone into `build/flow`,
and `make plots` redraws the datasheet's curves from a sign-off run's folders.

Tools needed: ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus
Verilog, Magic, netgen and KLayout, Yosys and OpenROAD with the OpenROAD flow
scripts under `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, Python 3 with venv (the Makefile
installs pytest and matplotlib into `build/venv`), and `signoff`, the
project's sign-off command. signoff's last line is its verdict, and only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | blocks rc_pole, lofcal_bias, a1_core, a1_switch_drive, a1_load, trim_dac, opamp_fd, comparator; levels tow_thomas and lofcal_channel |
| `rtl/` | lofcal_ctrl, its d_cosim wrapper, and the real-number model lofcal_channel_model |
| `flow/` | the OpenROAD flow's configuration, constraints, hooks and run script for lofcal_ctrl |
| `layout/` | the A1 core's layout script |
| `benches/` | the ngspice decks, the command benches (trim drift, model, logic, flow) with their testbenches, the measurement code and the crossed-corner configuration and script |
| `signoff/` | the configurations, the exact copy of the locked limits, the pending list |
| `tests/` | tests of the measurement code, inputs written for them (`cases/`), planted faults (`faults/`) |
| `doc/` | datasheet, design review, design notes, plot scripts and their pictures |
