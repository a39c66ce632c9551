lofcal_baseband datasheet
=========================

lofcal_baseband is one I or Q baseband channel of a direct-conversion cellular
receiver on SKY130. It takes the mixer's differential output, filters it with
a third-order lowpass whose -3 dB point is near 1.92 MHz, and amplifies it by
30, 18 or 6 dB. At enable it trims its own DC offset with a 7-bit current DAC
and a successive-approximation search, and the gain then changes without
moving that trim, because the transconductor A1 switches the inputs of its
12:3:1 pMOS pairs to the common mode and never changes a bias current.

::

             R_P                A1 (pairs 12:3:1)        op-amp 1           op-amp 2
   inp ──/\/\──┬──► ┌──────────────────┐ sp,sn ┌──────────┐ o1 ┌──────────┐ outp,outn
   inn ──/\/\──┤    │ pair 12  sel12   │──────►│ C1 ‖ R_Q │─R2─►│    C2    │───┬──► ADC
               C_P  │ pair 3   sel3    │   ▲   └──────────┘    └──────────┘   │
   vcm ───────────► │ pair 1           │   │◄────────── R_FB (crossed) ──────┤
                    └──────────────────┘   │                                 ▼
   lofcal_bias ── vbp, ib_* ───────► trim_dac (d6..d0, cal), a1_load   comparator ─► cmp_q
                                                    ▲                      ▲
   en, clk, gain[1:0] ──► lofcal_ctrl (SAR, sequencer, gain) ──────────────┘ cmp_clk ──► done

The channel is hand-written SPICE on the sky130A kit, with the A1 core, both
op-amps, the comparator and the trim DAC drawn and extracted. The calibration logic lofcal_ctrl is synthesisable
SystemVerilog, and rtl/lofcal_channel_model.sv is a real-number model of the
whole channel for system simulations. The receiver's I and Q channels come as
the pair lofcal_iq, on one bias and one controller (section "I/Q pair").

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Type
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V. vss is also the substrate.
   * - inp, inn
     - analog in
     - Differential input from the mixer, common mode 0.5 V. The channel's
       figures assume a source of 200 Ohm a side.
   * - vcm
     - analog in
     - Common-mode reference, 0.5 V. It sets every common mode in the channel
       and feeds only gates and the A1 input switches, so it carries no DC
       current. Drive it from a reference of at most 100 Ohm, such as a
       buffer, because every gain change draws a charge pulse from vcm. A
       divider of some kilo-ohms without a bypass capacitor can take the
       output step at a gain change past its limit at ss_cold. The channel's
       figures assume a source of 100 Ohm.
   * - outp, outn
     - analog out
     - Differential output at common mode vcm, for 1 pF a side (the ADC) plus
       the internal comparator.
   * - en
     - digital in
     - High to run. Low powers the channel down and resets the logic
       asynchronously. A rising edge starts a calibration.
   * - clk
     - digital in
     - 1 MHz calibration clock. Every settling time of the search is counted
       in its cycles, so it must not run faster.
   * - gain[1:0]
     - digital in
     - 0 selects 30 dB, 1 selects 18 dB, 2 and 3 select 6 dB. Asynchronous,
       synchronized inside.
   * - done
     - digital out
     - High once the calibration has ended and the gain follows gain[1:0].

Logic levels are vss and vdd. Inside, lofcal_ctrl drives the channel's sel12,
sel3, d[6:0], cal and cmp_clk through kit inverters and reads cmp_q.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Input and vcm common mode
     -
     - 0.5
     -
     - V
   * - Clock frequency
     -
     - 1
     - 1
     - MHz
   * - Output load, each side
     -
     - 1
     -
     - pF

The corners used below are tt (1.8 V, 27 C), ss_cold (slow, 1.62 V, -40 C,
resistors and capacitors high) and ff_hot (fast, 1.98 V, 85 C, resistors and
capacitors low). The mismatch run is 20 fixed-seed samples at tt.

Electrical characteristics
--------------------------

Every figure below comes from ``signoff run signoff/lofcal_baseband.toml`` on
this release, bench by bench, unless a row names another run. The channel
benches drive the input through 200 Ohm a side and vcm through 100 Ohm, and
load each output with 1 pF. Source says what was simulated: "extracted
leaves" means the extracted layouts of all ten leaves (lofcal_bias, rc_pole,
the A1 core, a1_switch_drive, a1_sink, a1_cmfb, the trim DAC, both op-amp
leaves, tow_thomas_rc and the comparator), "schematic" a block's schematic
alone, and "model" the real-number model. Min and Max are over the three
corners, and the mismatch column gives the range of the 20 samples.

.. list-table::
   :header-rows: 1
   :widths: 24 9 9 9 12 12 11 14

   * - Parameter
     - Min
     - Typ (tt)
     - Max
     - Mismatch
     - Limit
     - Bench
     - Source
   * - Residual offset after trim, input-referred, 30 dB, zero input
     - -318 uV
     - -271 uV
     - -219 uV
     - -296 to 259 uV
     - +-1000 uV
     - channel
     - extracted leaves
   * - Residual with +-10 mV applied at the input
     - -140 uV
     -
     - 140 uV
     -
     - +-1000 uV
     - channel_offset
     - extracted leaves
   * - Output step at a change between adjacent gains (30, 18, 6, 18, 30 dB),
       zero input, after trim
     - 0.80 mV
     - 1.50 mV
     - 3.27 mV
     - 0.99 to 4.40 mV
     - 10 mV max
     - channel
     - extracted leaves
   * - Output step at 30 to 18 and 18 to 30 dB with a 15 MHz blocker of 100 mV
       peak differential
     - 1.09 mV
     - 1.09 mV
     - 2.09 mV
     -
     - 10 mV max (own row)
     - channel_blocker
     - extracted leaves
   * - DC gain at the 30 dB setting
     - 30.4
     - 31.0
     - 31.0
     -
     - 28 to 36 (own row)
     - ac
     - extracted leaves
   * - Gain step, 30 to 18 dB
     - 11.90 dB
     - 12.00 dB
     - 12.01 dB
     - 11.94 to 12.11 dB
     - 11.5 to 12.5 dB
     - ac
     - extracted leaves
   * - Gain step, 18 to 6 dB
     - 11.94 dB
     - 12.00 dB
     - 12.01 dB
     - 11.96 to 12.07 dB
     - 11.5 to 12.5 dB
     - ac
     - extracted leaves
   * - -3 dB frequency at 30 dB
     - 1.59 MHz
     - 1.95 MHz
     - 2.46 MHz
     -
     -
     - ac
     - extracted leaves
   * - Attenuation at 5 MHz against DC, 30 dB
     - 19.3 dB
     - 25.3 dB
     - 30.6 dB
     -
     - 15 dB min
     - ac
     - extracted leaves
   * - Input-referred noise, 10 kHz to 1.92 MHz, 30 dB
     - 20.1 uVrms
     - 20.5 uVrms
     - 20.6 uVrms
     -
     - 30 uVrms max
     - noise
     - extracted leaves
   * - Calibration time from enable
     - 18.3 us
     - 18.3 us
     - 18.3 us
     -
     - 20 us max
     - channel
     - extracted leaves
   * - Power after calibration
     - 2.10 mW
     - 3.32 mW
     - 4.89 mW
     -
     - 7 mW max (tt)
     - channel
     - extracted leaves
   * - Bias start-up after enable
     - 0.14 us
     - 0.20 us
     - 0.36 us
     -
     - 5 us max
     - startup
     - extracted leaves
   * - Bias start-up after the supply ramp
     - 0.82 us
     - 0.98 us
     - 1.17 us
     -
     - 5 us max
     - startup
     - extracted leaves
   * - Phase margin, op-amp 1 and 2 loops in place
     - 81.5 deg
     -
     -
     -
     - 45 deg min
     - stability
     - extracted leaves
   * - Phase margin, common-mode loops
     - 61.5 deg
     -
     -
     -
     - 45 deg min
     - stability
     - extracted leaves
   * - Residual at -40 and 85 C after a 27 C trim (stretch)
     -
     -
     -
     - -442 to 420 uV
     - +-1000 uV
     - drift
     - extracted leaves

The residual with zero input sits near half an LSB by design. The DAC's
differential current is an odd number of units, so with no offset at all the
search ends one unit, half an LSB, from zero. The DC gain is the ratio of
output to input voltage, positive because the channel does not invert.

Calibration and gain changes
----------------------------

en resets lofcal_ctrl asynchronously and is released through two flops, so
the logic leaves reset at the second rising clock edge after en rises, 1 to
2 us later. The code starts at 64 with the rounding unit on (cal high) and the
gain held at 30 dB. The search then runs as follows, counted in rising edges
from the release (edge 0).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Edge after release
     - Action
   * - 0 to 3
     - Wait for the bias and the filter to settle (the bias starts within
       0.18 us, and the filter needs about 1.3 us at ss_cold).
   * - 3, 5, 7 ... 15
     - Strobe the comparator for bits 6 down to 0. Each bit is decided on the
       falling edge that follows, 0.5 us later, and kept while the output is
       still positive. Every strobe comes 1.5 us after the previous decision.
   * - 15.5
     - The last decision. cal falls and the rounding unit leaves, about 9 mV
       at the output.
   * - 17
     - done rises and the gain starts to follow gain[1:0].

With the bench's timing (en at 2.2 us, rising edges at 0.5 us past each
microsecond) done comes 18.3 us after en. It can come as late as 19.0 us if en
arrives just after a rising edge. A change of gain[1:0] reaches the A1 switches
3 to 4 us later, because it passes a two-flop synchronizer and is taken only
when two successive samples agree. A change of both bits, from 18 to 6 dB or
back, therefore never passes through 30 dB. A gain other than 30 dB requested
before or during calibration is applied one clock cycle after done.

A direct change between 30 and 6 dB, in either direction, switches both
pairs on one clock edge and gives a larger step than the output-step figures,
which cover only changes between adjacent gains.

Gain changes with a blocker
---------------------------

A1's input switches change slowly, so that a gain change does not cut an
out-of-band blocker off at an arbitrary phase. When a pair leaves the signal,
its series switch is taken slowly through its own threshold, so the pair's
gate is low-pass filtered through the weakening switch before it opens, and
only then does the shunt ramp the gate to vcm. When a pair joins the signal,
the shunt opens first and the series switch closes slowly. A replica of the
switch sets where the ramps are slow at every corner, and the two switches of
a pair are never on together (own rows ``switch_dead_time_rise`` and
``switch_dead_time_fall``).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Bench
     - Source
   * - Shunt 90 % on after the select falls (30 to 18 or 18 to 6 dB)
     - 1.08 us
     - 0.90 us
     - 1.24 us
     - switch_drive
     - extracted drive
   * - Series switch 90 % on after the select rises
     - 1.53 us
     - 1.81 us
     - 1.31 us
     - switch_drive
     - extracted drive
   * - Output step, 30 to 18 dB, 15 MHz blocker of 100 mV peak differential
     - 0.41 mV
     - 0.78 mV
     - 0.60 mV
     - channel_blocker
     - extracted leaves
   * - Output step, 18 to 30 dB, same blocker
     - 1.09 mV
     - 2.09 mV
     - 1.82 mV
     - channel_blocker
     - extracted leaves
   * - The blocker's own feed-through at 30 dB, peak
     - 6.21 mV
     - 3.31 mV
     - 12.3 mV
     - channel_blocker
     - extracted leaves

The ``channel_blocker`` bench runs the channel on static levels with the code
at 64. Each run with the gain changes has a twin with the gain held at 30 dB
and the same blocker, and the step is their difference averaged over one
period of the blocker, as a decimation filter after the ADC would see it. The
average is needed because the blocker's feed-through differs between the two
gains (its plain difference peaks at 4.6 to 9.3 mV over the corners). Own row
``output_step_blocker`` holds the step to the 10 mV of the zero-input limit
at the three corners. With the first drive, whose switches turned in 0.2 ns,
the same bench read 18.8 and 20.7 mV at tt.

The real-number model ramps each switched pair's Gm linearly, 430 ns after
its select falls over 220 ns, and 290 ns after it rises over 90 ns, from the
series gate's passage through the switch threshold at tt.

Large-signal figures
--------------------

These figures come from ``make large-signal CORNER=<corner>`` (the benches of
``benches/large_signal.toml``, extracted leaves), outside CI and with no row.
The channel runs on static selects with the code at 64, through the 200 Ohm a
side source, with vcm through 100 Ohm, and into 1 pF a side. Input levels are the source's peak
differential EMF, and dBV is 20 log10 of that peak.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, at 30 / 18 / 6 dB
     - tt
     - ss_cold
     - ff_hot
   * - THD at 0.5 V peak differential output, 200 kHz
     - 0.083 / 0.169 / 0.347 %
     - 0.146 / 0.306 / 0.668 %
     - 0.067 / 0.124 / 0.317 %
   * - Output 1 dB compression, V peak differential
     - 0.99 / 0.98 / 0.96
     - 1.76 / 1.55 / 0.92
     - 0.81 / 0.80 / 0.80
   * - Input 1 dB compression, dBV
     - -29.0 / -17.0 / -5.2
     - -23.8 / -13.0 / -5.6
     - -30.6 / -18.7 / -6.7
   * - In-band IIP3, tones at 1 and 1.25 MHz, dBV
     - -8.8 / 0.2 / 9.4
     - -10.6 / -1.8 / 7.3
     - -8.3 / 1.2 / 9.5
   * - Out-of-band IIP3, tones at 10 and 20.2 MHz, 30 dB only, dBV
     - 15.1
     - 15.2
     - 14.1
   * - A 1 mV tone at 1 MHz under a 15 MHz blocker of 0.1 / 0.4 / 1 V, 30 dB only, dB
     - -0.03 / -0.40 / -2.26
     - -0.03 / -0.46 / -2.44
     - -0.03 / -0.42 / -2.45
   * - Blocker that compresses that tone by 1 dB, 30 dB only
     - 0.63 V (-4.0 dBV)
     - 0.60 V (-4.4 dBV)
     - 0.62 V (-4.2 dBV)

At 30 dB the distortion comes from pair 12, the undegenerated pair, and the
RC pole takes the out-of-band tones down before they reach it, which is why
the out-of-band IIP3 lies some 24 dB above the in-band one. Compression of
the output is set by op-amp 2 instead: one output reaches vss at the peak,
and op-amp 2's CMFB does not hold the output common mode at that swing (0.42 V
at tt, 0.38 V at ff_hot, 0.81 V at ss_cold), so the 1 dB point moves with it.
A following ADC should expect the common mode to move once the output passes
0.8 V peak differential. The selects are static in these runs, so the
switch drive does not enter them.

Power-up and enable
-------------------

Hold en low while vdd ramps, so the logic is in reset and the channel powered
down. Raise en once vdd is within its range and the clock runs. The bias starts
within 0.36 us of en at every corner (``startup`` bench), and own row
``startup_enable_search`` holds this to 2.5 us, because the first strobe can
come 4.0 us after en. With en tied to the supply, the bias starts on its own
and settles within 1.17 us of the start of a 1 us ramp. Toggling en low and
high again runs a new calibration, which ends on the same code or on a
neighbouring one, because an offset close to a decision level can be decided
either way, so the output offset can move by one code step.

What the trim does not do
-------------------------

The search cancels the offsets that the channel makes itself (the A1 pairs,
the sinks, the op-amps and the DAC), which stay at the output at every gain.
An offset that arrives at inp and inn with the signal, for example the mixer's
own DC offset, is amplified with the gain like the signal. The search also
cancels it at 30 dB, but after a change to 18 or 6 dB the output moves by the
gain difference times that offset. The ``channel`` bench with 1 mV applied at
the input (``signoff sim signoff/lofcal_baseband.toml channel --corner tt --at
vos=0.001 --samples 0``, extracted leaves) shows a step of 27.5 mV at the
gain changes, against 1.50 mV with zero input. That offset must be removed ahead of the
channel, or tracked by the receiver.

Real-number model
-----------------

rtl/lofcal_channel_model.sv models the channel for the chip's simulations.
Its ports mirror the channel's (inp, inn and vcm as real inputs, outp and outn
as real outputs, and en, sel12, sel3, d[6:0], cal, cmp_clk and cmp_q as
logic), so it connects to lofcal_ctrl as the transistors do. It steps every
2 ns by the trapezoidal rule, whose error at 1.92 MHz is far below 0.01 dB,
and builds in Icarus Verilog (``iverilog -g2012``). It is linear: the op-amps'
clipping and the common modes are not modelled.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Parameter
     - Default
     - Meaning
   * - F_POLE
     - 1.92 MHz
     - RC pole, source included
   * - GM12, GM3, GM1
     - 1.2, 0.3, 0.1 mS
     - each pair's transconductance, switched by sel12 and sel3 (pair 1 is
       always on)
   * - GM_OFF_DELAY_NS, GM_OFF_RAMP_NS
     - 430, 220
     - after sel12 or sel3 falls, the delay and the linear ramp of that
       pair's Gm to zero
   * - GM_ON_DELAY_NS, GM_ON_RAMP_NS
     - 290, 90
     - the same after the select rises
   * - IOS12, IOS3, IOS1
     - 0
     - each pair's offset current, present at every gain
   * - RT, F0, Q
     - 19.8 kOhm, 1.92 MHz, 1
     - the biquad's DC transresistance, natural frequency and quality factor
   * - I_UNIT
     - 0.43 uA
     - the DAC unit. A code step is two units, and the rounding unit is one.
   * - CMP_OFFSET
     - 0
     - the comparator's input offset
   * - STEP_NS
     - 2
     - time step

The defaults are the design values. The Gm ramps keep theirs at every corner:
they place each ramp where the switch drive's series gate passes the switch
threshold at tt (``switch_drive`` bench, schematic), about 50 mV either side
of it. The ``model`` bench simulates A1 with its
own bias and load (its Gm at the three settings and the pole with the source),
the biquad in place and the DAC unit at each corner, writes them as the
model's parameters, and compares the model with the transistor channel's ac
at the same corner. The transistor channel there has its drawn leaves
extracted.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - ``model`` bench
     - tt
     - ss_cold
     - ff_hot
   * - Gain at 30 dB, model / transistors
     - 29.831 / 29.833 dB
     - 29.664 / 29.666 dB
     - 29.762 / 29.758 dB
   * - Difference (limit 0.5 dB)
     - 0.001 dB
     - 0.002 dB
     - 0.004 dB
   * - Step 30 to 18 dB, model / transistors
     - 12.00 / 12.00 dB
     - 11.90 / 11.90 dB
     - 12.01 / 12.01 dB
   * - Step 18 to 6 dB, model / transistors
     - 12.00 / 12.00 dB
     - 11.94 / 11.94 dB
     - 12.01 / 12.01 dB
   * - -3 dB frequency, model / transistors
     - 1.944 / 1.951 MHz
     - 1.585 / 1.591 MHz
     - 2.455 / 2.466 MHz
   * - Attenuation at 5 MHz, model / transistors
     - 25.71 / 25.31 dB
     - 30.99 / 30.61 dB
     - 19.72 / 19.29 dB
   * - Parameters: F_POLE, F0, Q
     - 1.96 MHz, 1.82 MHz, 1.08
     - 1.62 MHz, 1.48 MHz, 1.07
     - 2.43 MHz, 2.30 MHz, 1.08
   * - Parameters: Gm at 30 dB, RT, I_UNIT
     - 1.568 mS, 19.78 kOhm, 424 nA
     - 1.395 mS, 21.80 kOhm, 305 nA
     - 1.761 mS, 17.48 kOhm, 559 nA
   * - Calibration sweep: 45 offsets, failures, worst residual
     - 0 failures, 270 uV
     - 0 failures, 219 uV
     - 0 failures, 318 uV

The sweep runs lofcal_ctrl on the model with the channel's own offset at 45
values from 1.25 times the DAC's range below zero to 1.25 times above it. Every
calibration inside the range must end within half a code step (one unit,
input-referred), every one past it on the end code of its side, and all within
20 us. The worst residual equals half a code step because the swept offset of
zero leaves exactly one unit. The model places the -3 dB point 0.4 %
low and the attenuation at 5 MHz 0.4 dB high. It takes the front end as one
pole and the biquad as an ideal second-order section, each fitted at DC and at
one frequency, so the difference lies in the response away from those
points.

Calibration logic
-----------------

lofcal_ctrl passes the kit's stock OpenROAD flow on sky130hd (``flow`` bench,
``flow/run.sh``) with the slow and fast Liberty corners and a 5 % derate. It
routes with no DRC or antenna violation in a 90 x 90 um die (1669 um2 of cells,
35 % of the core). The worst slack is 0.37 ns at the slow corner and
0.10 ns at the fast corner. Both are removal checks of the reset
flops, which behave like hold checks. Setup paths inside the clock have about
97 ns to spare against the 400 ns given to the analog side on each port. Its
self-checking testbench around the model (``logic`` bench, 26 checks) and the
reset test in Icarus, which finds no output unknown once en is low, both pass.

I/Q pair
--------

lofcal_iq is the receiver's I and Q channels on one bias and one controller.
Each channel keeps its own RC pole, A1, biquad, DAC and comparator (the level
lofcal_path), and one lofcal_bias feeds both: vbp goes to both A1 cores, and
each channel's op-amps, A1 CMFB and DAC take their own current outputs. The
bias's own mismatch therefore moves both gains alike. lofcal_iq_ctrl, which is
lofcal_ctrl built with two channels, runs one sequencer and one gain register,
so both channels' selects change on the same clock edge and both searches
strobe together, each with its own search register and comparator.

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

   * - Pin
     - Type
     - Function
   * - vdd, vss, vcm, en, clk, gain[1:0], done
     - as the channel's
     - Shared by both channels.
   * - inp_i, inn_i, inp_q, inn_q
     - analog in
     - Each channel's differential input from its mixer, as the channel's inp
       and inn.
   * - outp_i, outn_i, outp_q, outn_q
     - analog out
     - Each channel's differential output, for 1 pF a side.

Inside, lofcal_iq_ctrl drives sel12, sel3, cal and cmp_clk to both channels and
d_i[6:0] and d_q[6:0] to each channel's DAC, and reads cmp_q_i and cmp_q_q.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 16 14

   * - Parameter
     - Min
     - Typ (tt)
     - Max
     - Limit (own row)
     - Bench
   * - Gain of Q against I at DC, 30 dB (mismatch run)
     - -0.034 dB
     - 0.000 dB
     - 0.034 dB
     - +-0.2 dB
     - iq_ac
   * - Gain of Q against I at DC, 18 dB (mismatch run)
     - -0.048 dB
     - 0.000 dB
     - 0.088 dB
     - +-0.2 dB
     - iq_ac
   * - Gain of Q against I at DC, 6 dB (mismatch run)
     - -0.076 dB
     - 0.000 dB
     - 0.094 dB
     - +-0.2 dB
     - iq_ac
   * - Phase of Q against I at 1.92 MHz, 30 dB (mismatch run)
     - -0.28 deg
     - 0.00 deg
     - 0.32 deg
     - +-1 deg
     - iq_ac
   * - -3 dB bandwidth of Q against I, 30 dB (mismatch run, stretch)
     - -0.24 %
     - 0.00 %
     - 0.24 %
     - +-0.5 %
     - iq_ac
   * - Residual of each channel, +10 mV at I and -10 mV at Q
     - -140 uV
     - -17 / 17 uV
     - 140 uV
     - +-1000 uV
     - iq_offset
   * - Residual of each channel, zero input
     - -318 uV
     - -271 uV
     - -219 uV
     - +-1000 uV
     - iq
   * - Output step of each channel at a change between adjacent gains (30, 18,
       6, 18, 30 dB), zero input
     - 0.81 mV
     - 1.50 mV
     - 3.29 mV
     - 10 mV max
     - iq
   * - Calibration time of both channels from enable
     - 18.3 us
     - 18.3 us
     - 18.3 us
     - 20 us max
     - iq
   * - Power of the pair after calibration
     -
     - 6.47 mW
     -
     - 14 mW max (tt)
     - iq

Every figure comes from ``signoff run signoff/lofcal_iq.toml`` on this
release, on the same extracted leaves as the single channel's, in both
channels. The imbalance rows range over the 20 fixed-seed samples at tt, whose
typical value is zero because the two channels are identical without
mismatch. In the same run each channel's -3 dB frequency spread with sigma =
0.09 % (I) and 0.10 % (Q) around 1.951 MHz, and the phase imbalance with
sigma = 0.18 degree. Min and Max of the other rows are over the three
corners.

The controller lofcal_iq_ctrl passes the same stock flow as lofcal_ctrl
(``flow_iq`` bench): 2006 um2 of cells in the same 90 x 90 um die, no DRC or
antenna violation, and a worst slack of 0.54 ns at the slow corner and
0.14 ns at the fast one. Its self-checking testbench (``logic_iq`` bench, 29
checks) gives each channel its own comparator answers and checks that both
codes reset, that both channels change gain on the same clock edge and that
each search ends on its own code, and its reset test in Icarus finds no output
unknown once en is low.

The gain imbalance stays small because the bias is shared: of the 30 dB
gain's spread across samples (sigma 0.083 dB in each channel), all but
0.019 dB moves I and Q together. The phase imbalance comes from what
each channel owns, first the filter resistors and then the op-amps' bias
mirrors; R_P and the biquad's resistors are drawn wide for it (design notes,
"Where the I/Q imbalance comes from").

For a chip simulation, rtl/lofcal_iq_model.sv holds two instances of the
channel model on one time grid with the pair's shared and own ports. Every
channel parameter of the single model is given twice, with the suffix _I or
_Q (GM12_I, GM12_Q and so on), so a measured imbalance is entered as the
difference between the two: a gain imbalance as RT or the Gm values, a phase
or bandwidth imbalance as F0, Q or F_POLE. With no overrides the two channels
are identical. STEP_NS is shared. The model's tests check that a 1 % larger
RT and a 0.3 % higher F0 in Q give the imbalance that the transfer function
predicts: 0.0864 dB at DC, and 0.1123 dB and +0.343 degree at 1.92 MHz, to
within 1e-4 dB and 1e-3 degree (tests/test_iq_model.py, Icarus).

Curves
------

Gain against frequency at the three settings over the corners (``ac`` bench,
extracted leaves):

.. image:: gain.png

Calibration from enable, then gain changes of 30, 18, 6, 18 and 30 dB and a
1 mV test step at the input (``channel`` bench at tt, extracted leaves):

.. image:: channel_tt.png

Input-referred noise density at 30 dB over the corners (``noise`` bench,
extracted leaves, from ngspice's .noise):

.. image:: noise.png

The three curves above are made by ``make plots`` from the run folders of a
sign-off run.

Layout
------

Every leaf of the channel is drawn, each by a Magic script in ``layout/``
from the kit's device generators (``make layout``, pictures by ``make
layout-png``). Each passes Magic's and KLayout's DRC with no error and matches
its schematic in LVS, and its own configuration in ``signoff/`` holds the
figures of the block alone on its extracted netlist at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 16 18 10 14 24 18

   * - Leaf
     - Size, um
     - Area, um2
     - Devices
     - Figure of its own configuration
     - tt / ss_cold / ff_hot
   * - lofcal_bias
     - 102.0 x 132.0
     - 13464
     - 103 MOS, 34 R
     - gm*R_B of the A1 unit
     - 1.300 / 1.276 / 1.293
   * - rc_pole
     - 223.4 x 60.4
     - 13488
     - 6 R, 12 C
     - pole frequency with the A1 core's gates at 30 dB
     - 1.97 / 1.63 / 2.45 MHz
   * - a1_core
     - 169.4 x 124.4
     - 21150
     - 468 MOS, 19 R
     - Gm step 30 to 18 dB
     - 12.00 / 11.88 / 12.02 dB
   * - a1_switch_drive
     - 234.3 x 91.4
     - 21415
     - 120 MOS, 24 R, 4 C
     - series switch 90 % on after its select rises
     - 1.53 / 1.81 / 1.31 us
   * - a1_sink and a1_cmfb (A1's load)
     - 22.4 x 27.4 and 45.9 x 67.1
     - 614 and 3080
     - 6 MOS and 19 MOS
     - A1's output common mode above vcm, with the core and the bias
     - 63.9 / 48.3 / 87.6 mV
   * - trim_dac
     - 198.4 x 52.7
     - 10518
     - 241 MOS
     - step between codes 63 and 64
     - 2.00 / 2.00 / 2.00 units
   * - opamp_main and opamp_cmfb (one op-amp)
     - 61.4 x 142.9 and 50.4 x 43.4
     - 8827 and 2212
     - 56 MOS, 2 R, 2 C and 12 MOS, 10 R
     - gain-bandwidth with its biquad load
     - 101 / 84 / 116 MHz
   * - tow_thomas_rc
     - 178.3 x 112.2
     - 20002
     - 14 R, 16 C
     - biquad f0 with both op-amps
     - 1.83 / 1.49 / 2.32 MHz
   * - comparator
     - 23.6 x 48.2
     - 1156
     - 33 MOS
     - wrong decisions at +-100 uV, +-1 mV and +-0.5 V
     - 0 / 0 / 0

The channel holds two op-amps, so its leaves cover about 0.127 mm2. Devices
are the transistors (MOS), poly resistor segments (R) and MIM units (C) of
the extraction, dummies included, and the areas are signoff's
``CELL.area_um2``, all from the same run as the tables above. The five leaves
drawn last have their pins on metal3 at the edge that faces their neighbour
in the channel's floorplan.

.. image:: lofcal_bias_layout.png

.. image:: rc_pole_layout.png

.. image:: a1_core_layout.png

.. image:: a1_switch_drive_layout.png

.. image:: a1_sink_layout.png

.. image:: a1_cmfb_layout.png

.. image:: trim_dac_layout.png

.. image:: opamp_main_layout.png

.. image:: opamp_cmfb_layout.png

.. image:: tow_thomas_rc_layout.png

.. image:: comparator_layout.png
