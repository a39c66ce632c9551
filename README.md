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
are plain ngspice decks (`benches/`). Every leaf of the channel is drawn in
Magic from the kit's device generators, and every channel bench simulates the
ten extracted layouts.

The receiver's I and Q channels come as the pair lofcal_iq: two signal paths
on one bias and one controller, so that both gains move together with the
bias and both channels change gain on the same clock edge (section "I/Q pair"
below).

## Results

The figures below come from `signoff run signoff/lofcal_baseband.toml` in
`.ci/run` on a clean clone of this design, which ended in `SIGNOFF PASS`.
Every bench that contains the channel (`channel`, `channel_offset`, `channel_blocker`,
`channel_gain18`, `ac`, `noise`, `stability`, `startup`, `drift`, `model`)
simulates the extracted layouts of all ten leaves (lofcal_bias, rc_pole, the
A1 core, a1_switch_drive, a1_sink, a1_cmfb, the trim DAC, both op-amp leaves,
tow_thomas_rc and the comparator); that is "extracted leaves" in the Source
column. They drive the input through 200 Ohm a side and vcm through 100 Ohm,
as from a reference buffer, and load each output with 1 pF. The `opamp`,
`bias` and `switch_drive` benches run their blocks' extracted leaves too.
"Corners" means tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and
capacitors high) and ff_hot (1.98 V, 85 C, low), and "mismatch" 20
fixed-seed samples at tt.

| Figure | Limit | tt | Over the corners | Mismatch (20 samples) | Bench | Source |
|---|---|---|---|---|---|---|
| Residual offset after trim, zero input | within +-1000 uV | -271 uV | -318 to -219 uV | -296 to 259 uV | channel | extracted leaves |
| Residual with -20 mV applied | within +-1000 uV | -167 uV | | | channel_offset | extracted leaves |
| Residual with -10 / +10 mV applied | within +-1000 uV | 17 / -17 uV | -140 to 140 uV | | channel_offset | extracted leaves |
| Residual with -24 mV applied, ss_cold | within +-1000 uV | | 131 uV | | channel_offset | extracted leaves |
| Output step at a change between adjacent gains (30, 18, 6, 18, 30 dB) | at most 10 mV | 1.50 mV | 0.80 to 3.27 mV | 0.99 to 4.40 mV | channel | extracted leaves |
| Output step, 18 dB requested from enable | at most 10 mV | 0.80 mV | 0.56 to 1.18 mV | | channel_gain18 | extracted leaves |
| Output step at 30 to 18 and 18 to 30 dB with a 15 MHz blocker of 100 mV peak differential | at most 10 mV (own row) | 1.09 mV | 1.09 to 2.09 mV | | channel_blocker | extracted leaves |
| Gain step 30 to 18 dB | 11.5 to 12.5 dB | 12.00 dB | 11.90 to 12.01 dB | 11.94 to 12.11 dB | ac | extracted leaves |
| Gain step 18 to 6 dB | 11.5 to 12.5 dB | 12.00 dB | 11.94 to 12.01 dB | 11.96 to 12.07 dB | ac | extracted leaves |
| DC gain at max gain, with its sign | 28 to 36 | 31.0 | 30.4 to 31.0 | | ac | extracted leaves |
| Attenuation at 5 MHz | at least 15 dB | 25.3 dB | 19.3 to 30.6 dB | | ac | extracted leaves |
| Input-referred noise, 10 kHz to 1.92 MHz | at most 30 uVrms | 20.5 uVrms | 20.1 to 20.6 uVrms | | noise | extracted leaves |
| Calibration time from enable | at most 20 us | 18.3 us | 18.3 us | | channel | extracted leaves |
| Power after calibration | at most 7 mW | 3.32 mW | | | channel | extracted leaves |
| Phase margin, op-amp 1 / op-amp 2 loops | at least 45 deg | 91 / 87 deg | 88 / 82 deg worst | | stability | extracted leaves |
| Crossover over f_rc, op-amp 1 / op-amp 2 | 25 to 66 | 39.2 / 49.2 | 33.8 to 52.4 | | stability | extracted leaves |
| Phase margin, op-amp 1 / op-amp 2 CMFB | at least 45 deg | 65 / 64 deg | 63 / 61 deg worst | | stability | extracted leaves |
| Phase margin, A1 common-mode loop | at least 45 deg | 90 deg | 89 deg worst | | stability | extracted leaves |
| Bias start-up after the supply ramp | at most 5 us | 0.98 us | 1.17 us worst | | startup | extracted leaves |
| Bias start-up after enable | at most 5 us | 0.20 us | 0.36 us worst | | startup | extracted leaves |
| Op-amp gain-bandwidth with its biquad load | at least 60 MHz | 101 MHz | 84 to 115 MHz | | opamp | extracted leaves |
| gm*R_B of the A1 unit | 1.235 to 1.365 | 1.30 | 1.28 to 1.30 | | bias | extracted bias |
| Spread of the 30 dB gain (stretch) | at most 0.11 dB | | | sigma 0.083 dB | ac | extracted leaves |
| Residual at -40 C after a 27 C trim (stretch) | within +-1000 uV | | | -280 to 394 uV | drift | extracted leaves |
| Residual at 85 C after a 27 C trim (stretch) | within +-1000 uV | | | -442 to 420 uV | drift | extracted leaves |

The zero-input residual sits near half an LSB by construction. The DAC's
differential current is an odd number of units, so with no offset the search
ends one unit, half an LSB, from zero (0.27 mV input-referred at tt).

A1's input switches change slowly, each series switch passing its threshold
at some hundreds of millivolts a microsecond, at a point that a replica of the
switch finds at every corner, so a gain change does not cut an out-of-band
blocker off at an arbitrary phase. With the first drive, whose switches
turned in 0.2 ns, the same 15 MHz blocker gave steps of 18.8 and 20.7 mV at
tt (`doc/design_notes.rst`, "Gain changes with a blocker").

The real-number model, the logic and its flow are judged in the same run:

| Figure | Limit | tt | ss_cold | ff_hot | Bench | Source |
|---|---|---|---|---|---|---|
| Model gain at 30 dB against the transistors | at most 0.5 dB | 0.001 dB | 0.002 dB | 0.004 dB | model | model and extracted leaves |
| Model calibration sweep, failures of 45 offsets | 0 (own row) | 0 | 0 | 0 | model | model with lofcal_ctrl |
| Model calibration sweep, worst residual | within +-1000 uV (own row) | 270 uV | 219 uV | 318 uV | model | model with lofcal_ctrl |
| Logic testbench failures, 26 checks | 0 | 0 | | | logic | lofcal_ctrl and the model, Icarus |
| Outputs unknown in the reset test | 0 | 0 | | | logic | lofcal_ctrl, Icarus |
| Routed slack, slow and fast Liberty corners, 5 % derate | at least 0 ns | 0.37 / 0.10 ns | | | flow | stock OpenROAD flow |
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
| `fault_miller_half` | both Miller capacitors at half area, in the schematic and the layout | `opamp1_crossover` at tt and ss_cold, and as `fault_miller_half_opamp2` `opamp2_crossover` at every corner |
| `fault_centroid_break` | one unit of pair 12 wired to the other side in the layout | `gain_step_1` |
| `fault_degeneration_half` | two segments of R_D3 in parallel, in the schematic and the layout | `gain_step_1`, and as `fault_degeneration_half_model` the own row `model_step_1` |
| `fault_sar_keep_inverted` | the search's keep decision inverted | `logic_bench`, and in the pair's configuration as `fault_sar_keep_inverted_iq` the own row `logic_iq_bench` |
| `fault_ramp_lost` | the switch drive's ramp capacitor left out, in the schematic and the layout | the own row `output_step_blocker` at every corner (26.3, 93.7 and 60.2 mV at tt, ss_cold and ff_hot), and in the drive's own configuration its row `switch_connect_time` |

At ff_hot the halved Miller capacitors move op-amp 1's crossover only to 58.9
times f_rc, inside its window, because the drawn op-amp adds about 0.12 pF
beside each capacitor that the slip does not halve. That miss is listed in
`signoff/pending`.

The waveform below is the channel bench at tt: calibration from enable at
2.2 us to done near 20.5 us, then the gain changes and a 1 mV gain test step
at 43 us. It was made by `doc/plot_channel.py` from that run (`make plots`),
the same plot that `make sim` writes to `build/`. The datasheet,
`doc/datasheet.rst`, has the channel's pins, timing and curves.

![channel at tt](doc/channel_tt.png)

## I/Q pair

lofcal_iq is the receiver's I and Q channels: two signal paths (the level
lofcal_path, each with its own RC pole, A1, biquad, DAC and comparator) on one
lofcal_bias and one controller. vbp feeds both A1 cores, and each channel's
op-amps, A1 CMFB and DAC take their own current outputs from the bias, so the
bias's own mismatch moves both gains alike. The controller is lofcal_ctrl
built with two channels (top lofcal_iq_ctrl): one sequencer and one gain
register, so both channels' selects change on the same clock edge and both
searches strobe together, each with its own search register and comparator
input. Its pins are the channel's, with inp_i, inn_i, outp_i, outn_i and
inp_q, inn_q, outp_q, outn_q for the two channels.

The figures below come from `signoff run signoff/lofcal_iq.toml` in the same
clean-clone run, which ended in `SIGNOFF PASS`. Its rows are the project's
own, on the locked corners, with the same ten leaves extracted in both
channels.

| Figure | Limit (own row) | tt | Over the corners | Mismatch (20 samples) | Bench |
|---|---|---|---|---|---|
| Gain imbalance Q against I at DC, 30 dB | within +-0.2 dB | | | -0.034 to 0.034 dB | iq_ac |
| Gain imbalance at DC, 18 dB | within +-0.2 dB | | | -0.048 to 0.088 dB | iq_ac |
| Gain imbalance at DC, 6 dB | within +-0.2 dB | | | -0.076 to 0.094 dB | iq_ac |
| Phase imbalance at 1.92 MHz, 30 dB | within +-1 deg | | | -0.28 to 0.32 deg | iq_ac |
| -3 dB bandwidth imbalance, 30 dB (stretch) | within +-0.5 % | | | -0.24 to 0.24 % | iq_ac |
| Residual of I / Q, +10 mV at I and -10 mV at Q | within +-1000 uV | -17 / 17 uV | -140 to 140 uV | | iq_offset |
| Residual of I / Q, zero input | within +-1000 uV | -271 / -271 uV | -318 to -219 uV | | iq |
| Output step of I / Q at a change between adjacent gains (30, 18, 6, 18, 30 dB) | at most 10 mV | 1.50 / 1.50 mV | 0.81 to 3.29 mV | | iq |
| Calibration time of both channels | at most 20 us | 18.3 us | 18.3 us | | iq |
| Power of the pair after calibration | at most 14 mW | 6.47 mW | | | iq |
| Pair's logic testbench failures, 29 checks | 0 | 0 | | | logic_iq |
| Outputs of lofcal_iq_ctrl unknown in the reset test | 0 | 0 | | | logic_iq |
| Routed slack of lofcal_iq_ctrl, slow and fast Liberty corners | at least 0 ns | 0.54 / 0.14 ns | | | flow_iq |
| Routing DRC and antenna violations of lofcal_iq_ctrl | 0 | 0 | | | flow_iq |

Each channel calibrates in the pair as it does alone: at every corner the
residuals of the `iq` and `iq_offset` benches equal the single channel's
(`channel`, `channel_offset` at +-10 mV) to within 0.01 uV, so neither
search disturbs the other. The pair's output steps lie 3 to 19 uV above the
single channel's, because both channels draw their charge at a gain change
from the one vcm pin through its 100 Ohm source. The gain imbalance is
small because the bias is shared, and the phase imbalance comes from what
each channel owns, first the filter resistors. R_P is therefore drawn 5.73 um
wide and R_FB, R2 and R_Q 2.85 um wide, which took one channel's spread of
f(-3 dB) from sigma = 0.20 % to 0.08 % (`doc/design_notes.rst`).
`rtl/lofcal_iq_model.sv` is the pair's real-number model, two channel models
whose parameters can differ, so that a chip simulation can carry a measured
imbalance (`doc/datasheet.rst`).

## Drawn leaves

Every leaf is drawn, each by a short Magic script in `layout/` from the kit's
device generators, with the painting helpers of `layout/paint.tcl`, and make
writes their GDS into `build/layout/`. Each passes Magic's and KLayout's DRC
with no error and matches its schematic in LVS in its own configuration,
whose rows run a bench of that block alone on its extracted netlist at the
three corners. Sizes are the scripts' bounding boxes and areas signoff's
`CELL.area_um2`. Devices count the extraction's transistors, resistor
segments and MIM units, dummies included. The figures come from the same
clean-clone run as the tables above.

| Leaf | Size, um | Area, um2 | Devices | Configuration and row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| lofcal_bias | 102.0 x 132.0 | 13464 | 103 MOS, 34 R | `lofcal_bias`: gm*R_B of the A1 unit | 1.300 | 1.276 | 1.293 |
| rc_pole | 223.4 x 60.4 | 13488 | 6 R, 12 C | `rc_pole`: pole frequency with the A1 core's gates at 30 dB | 1.97 MHz | 1.63 MHz | 2.45 MHz |
| a1_core | 169.4 x 124.4 | 21150 | 468 MOS, 19 R | `a1_core`: Gm steps 30 to 18 / 18 to 6 dB | 12.00 / 12.00 dB | 11.88 / 11.93 dB | 12.02 / 12.02 dB |
| a1_switch_drive | 234.3 x 91.4 | 21415 | 120 MOS, 24 R, 4 C | `a1_switch_drive`: dead time, select falling / series switch 90 % on | 32.7 ns / 1.53 us | 31.1 ns / 1.81 us | 564 ns / 1.31 us |
| a1_sink, a1_cmfb | 22.4 x 27.4, 45.9 x 67.1 | 614, 3080 | 6 MOS, 19 MOS | `a1_load`: A1's output common mode above vcm, with the core and the bias | 63.9 mV | 48.3 mV | 87.6 mV |
| trim_dac | 198.4 x 52.7 | 10518 | 241 MOS | `trim_dac`: step between codes 63 and 64 | 2.00 units | 2.00 units | 2.00 units |
| opamp_main, opamp_cmfb | 61.4 x 142.9, 50.4 x 43.4 | 8827, 2212 | 56 MOS, 2 R, 2 C; 12 MOS, 10 R | `opamp_fd`: gain-bandwidth with its biquad load | 101 MHz | 84 MHz | 116 MHz |
| tow_thomas_rc | 178.3 x 112.2 | 20002 | 14 R, 16 C | `tow_thomas_rc`: biquad f0 / Q with both op-amps | 1.83 MHz / 1.09 | 1.49 MHz / 1.08 | 2.32 MHz / 1.10 |
| comparator | 23.6 x 48.2 | 1156 | 33 MOS | `comparator`: wrong decisions at +-100 uV, +-1 mV, +-0.5 V | 0 | 0 | 0 |

One channel's leaves, with two op-amps, cover 0.127 mm2. The five leaves
drawn last have their pins on metal3 at the edge that faces their neighbour in
the plan's floorplan (signal left to right, p above and n below the centre
line, the switch drive above the core, the bias below the path), so that the
channel macro can join them with straight tracks. The first five keep their
pins on inner buses until the macro fixes their orientation
(`signoff/pending`).

The A1 core holds, from bottom to top, the R_D array (19 segments of one
unit, R_D1 and R_D3 interleaved about the middle segment between two
dummies), the eight input switches with the n side the mirror image of the p
side, pair 12 in two ABBA rows of one n-well between two rows of own-well
islands for pairs 3 and 1, and the 30 tail units with their dummies in one
vdd well, five rows of nine with every group's centroid on the array's
centre. A vss ring of substrate taps surrounds it.

![A1 core layout](doc/a1_core_layout.png)

The op-amp is two leaves joined by the level `spice/opamp_fd.sp`. In
opamp_main the bias mirror's 36 fingers are interdigitated in two rows with
the diode and every group's centroid on the centre line, the input pair is a
cross-quad (ABBA over BAAB) with dummies in its own well, and the loads,
output devices, nulling resistors and Miller capacitors are mirrored about
the centre line. In opamp_cmfb the sense and reference devices are
interdigitated (A C D B), each in a well on its source, with the tails above
in the same order and the 33 kOhm resistors as four segments a side between
dummies. The Miller capacitors are 1.04 pF, sized with the 0.12 pF that the
drawing adds, so the loops in place cross where the schematic had them.

![opamp_main layout](doc/opamp_main_layout.png) ![opamp_cmfb layout](doc/opamp_cmfb_layout.png)

The comparator's input pair is a cross-quad of half devices with a dummy at
each row end. The latch, reset devices, load inverters and SR latch are
mirrored about the clock devices on the centre line, and every wire near the
x and latch nodes is mirrored too, because 0.01 fF on one side moves the
decision by 50 to 100 uV. The extracted comparator decides within 20 uV of
zero at every corner.

![comparator layout](doc/comparator_layout.png)

The DAC's 151 unit sinks (127 for the bits, 23 for the reference diode, one
rounding unit) sit in a 9 x 17 array inside a ring of 56 dummies, each bit
and the reference point-symmetric about the centre unit. The outp and outn
switches are mirror images below the array, and the bit inverters sit between
them.

![trim_dac layout](doc/trim_dac_layout.png)

lofcal_bias holds, from bottom to top, R_B as four strings of eight segments
between two dummies, the nMOS mirror interdigitated with the seven 10 uA
sinks in two rows (D A B s s s s B A D over D B A s s s A B D), the start-up
and power-down devices, the beta multiplier's 20 units in two rows of three
n-well islands each (K units B B B B, diode units A A, K units B B B B, both
centroids on the centre line) with a cascode island at one end of each row,
and the tail reference beside the DAC sources. The I channel's bias lines
and en leave on the top edge and the Q channel's on the bottom edge, with
vbp on both.

rc_pole draws R_P as two segments a side (x A B B A x) beside C_P, which is
two antiparallel halves of six MIM units each, the top plate on outp in one
half and on outn in the other, so that the bottom plates load both sides
alike (90.6 and 89.4 fF). tow_thomas_rc draws R_FB, R2 and R_Q as two
segments a side, each pair ABBA between two dummies, and C1 and C2 as four
units a side in two columns, p and n common-centroid, with the top plate on
the summing node and no supply metal above. The switch drive mirrors the 12
pair's driver into the 3 pair's, with the ramp capacitors beside the series
gate buses that run down to the core. a1_sink's two sinks are D A B B A D
with every source on the same side, and a1_cmfb's sense and reference devices
A B B A in one well on their tail.

![lofcal_bias layout](doc/lofcal_bias_layout.png)

![rc_pole layout](doc/rc_pole_layout.png) ![tow_thomas_rc layout](doc/tow_thomas_rc_layout.png)

![a1_switch_drive layout](doc/a1_switch_drive_layout.png)

![a1_sink layout](doc/a1_sink_layout.png) ![a1_cmfb layout](doc/a1_cmfb_layout.png)

Each script states its finger budget, because every channel deck simulates
every extraction and ngspice's set-up grows faster than the device count.
The channel run at tt took 168 s of CPU with five leaves extracted and 181 s
with all ten, run side by side (`doc/design_notes.rst`, "Channel run time
with ten extractions").

## Crossed corners

`make crossings` runs each block's shortest bench once at the crossings that
the specification's ranges allow, outside CI. Its figures, from a run with all
ten leaves extracted, are in `doc/design_notes.rst`: every specification
row that these short benches measure held at all four crossings (the
channel's transient benches were not run there). The two crossings that came
closest are kept as rows in `signoff/lofcal_crossings.toml`, which CI runs
with all ten leaves extracted. There the gain steps read 12.22 and 12.11 dB
at ff_cold_1v98_rchigh and 12.02 and 12.01 dB at ss_cold_1v98_rclow, and the
attenuation at 5 MHz is 17.4 dB at ss_cold_1v98_rclow. One own row is still
missed and stands in `signoff/pending`: gm*R_B reads 1.372 at
ff_cold_1v98_rchigh against the plan's budget of at most 1.365. Four
recorded attempts, each a file in `doc/attempts/` that its `out_of_reach`
list names, did not close it, so that configuration ends in `SIGNOFF OPEN`.

## Use

Two commands do everything, set-up included:

| Command | What it does |
|---|---|
| `make sim` | builds the logic for d_cosim, runs the whole channel at tt (calibration, then 30, 18, 6, 18, 30 dB), prints its figures and writes a waveform plot to `build/channel_tt.png`. `make sim CORNER=ss_cold` runs another corner. |
| `make test` | builds everything from source (the logic for d_cosim and the ten leaves' GDS), runs the tests of our own measurement code and bench copies, then `signoff run` on each configuration in `signoff/` side by side (`lofcal_baseband`, `lofcal_iq`, `a1_core`, `opamp_fd`, `trim_dac`, `comparator`, `lofcal_bias`, `a1_load`, `a1_switch_drive`, `rc_pole`, `tow_thomas_rc`, `lofcal_crossings`), prints each run's output in that order, and prints `signoff/pending`. |

`make flow` runs the OpenROAD flow on lofcal_ctrl alone into `build/flow`,
`make flow-iq` the same on the pair's controller lofcal_iq_ctrl into
`build/flow_iq`, and `make plots` redraws the datasheet's curves from a sign-off run's folders.
`make large-signal` runs the channel's large-signal benches at one corner
(`CORNER=tt` unless given) outside CI and prints one table: THD, output 1 dB
compression, in-band and out-of-band IIP3, and a small tone's compression
under a 15 MHz blocker (results in `doc/datasheet.rst`).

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
| `spice/` | leaves rc_pole, lofcal_bias, a1_core, a1_switch_drive, a1_sink, a1_cmfb, trim_dac, opamp_main, opamp_cmfb, tow_thomas_rc, comparator; levels opamp_fd, a1_load, tow_thomas (two op-amps and tow_thomas_rc), lofcal_path (one channel's signal path), lofcal_channel (bias and one path) and lofcal_iq (bias and two paths), none of them with an ideal element |
| `rtl/` | lofcal_ctrl (one or two channels), the pair's top lofcal_iq_ctrl, a d_cosim wrapper of each, and the real-number models lofcal_channel_model and lofcal_iq_model |
| `flow/` | the OpenROAD flow's shared settings, constraints, hooks and run script, with a configuration for lofcal_ctrl and one for lofcal_iq_ctrl (`flow/iq/`) |
| `layout/` | one Magic script a drawn leaf, and the painting helpers they share |
| `benches/` | the ngspice decks, the product levels that they include (`levels.sp`) and the copies with loop probes for the benches that break or drive a loop (`probed.sp`), the command benches (trim drift, model, logic, flow) with their testbenches, the measurement code, the crossed-corner configuration and script, and the large-signal configuration (`large_signal.toml`) with its benches and script |
| `signoff/` | the configurations, the exact copy of the locked limits, the pending list |
| `tests/` | tests of the measurement code and of the bench copies against the levels, inputs written for them (`cases/`), planted faults (`faults/`) |
| `doc/` | datasheet, design review, design notes, the records of attempts at an unmet row (`attempts/`), plot scripts and their pictures |
