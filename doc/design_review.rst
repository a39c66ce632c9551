Design review
=============

The plan was reviewed against the specification before any design work, by
readers who saw only the requirements and the plan and who worked concrete
cases through it. Their findings are kept here with the fix that went into the
design and the test or run that covers each one. A second reading of the plan
added two cases (S1 and S2 below). Rows, benches and runs are named as in
``signoff/lofcal_baseband.toml`` and the block configurations; a check that
does not exist yet says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - pfet_01v8 has a threshold near 1.03 V at tt and 1.15 V at ss_cold, so
       at 0.5 V gate the A1 tails, op-amp, CMFB and comparator inputs have no
       headroom at 1.62 V, and a start-up path through a plain pMOS and a
       plain nMOS threshold never conducts.
     - serious
     - pfet_01v8_lvt for every pMOS gated near vcm and for the bias unit,
       lvt nMOS in the bias core, tails with Vdsat near 0.1 V.
     - Every row at ss_cold, first the ``ac``, ``startup`` and ``channel``
       benches there.
   * - R2
     - Reading q at the falling edge and strobing half a cycle later leaves
       0.5 us, while the Q = 1 biquad at ss_cold still rings by about 8 %.
     - serious
     - Decision and next trial at the falling edge, then 1.5 us of settling
       before the strobes of bits 5 to 3 and 0.5 us before bits 2 to 0.
     - ``cancel_offset`` at -10 and +10 mV at every corner and ``cal_time``,
       and the offset sweep through the model with lofcal_ctrl at each
       corner's own filter values, own rows ``model_sweep_failures`` and
       ``model_sweep_residual`` (``model`` bench, see R19 and R20).
   * - R3
     - With R_FB and R2 both straight the biquad latches; crossing R2 instead
       flips the output sign and the search runs to an end code.
     - serious
     - R_FB crossed, R2 straight, the DAC's outp side on the summing node
       whose C1 comes from o1p, A1's inp-side drain on the other.
     - Own row ``dc_sign`` (+1 mV in gives +31.0 mV out at tt in the ``ac``
       bench of ``signoff run``, extracted core), and the ``channel`` and
       ``channel_offset`` rows.
   * - R4
     - A K = 4 beta multiplier near gm/Id = 15 gives gm*R_B well above the
       square-law 1.0, so an R_B sized by the square law makes every Gm high.
     - serious
     - R_B, both R_D and the DAC unit sized from the simulated unit gm
       (gm*R_B = 1.30 at tt with the cascoded core, R_B = 8.9 kOhm in eight
       unit segments, ``bias`` bench, schematic).
     - ``gain_step_1``, ``gain_step_2`` and their mismatch rows,
       ``cancel_offset_tt``, and own row ``bias_gm_rb``, which prints
       gm*R_B from the bias operating point at each corner.
   * - R5
     - In a shared n-well the degenerated pairs lose Gm to the body effect and
       step 1 grows by close to 1 dB.
     - serious
     - Each degenerated device has its body on its own source in the
       schematic (its own well when drawn).
     - ``gain_step`` rows, which every channel bench now runs on the
       extracted A1 core, whose degenerated devices sit in own-well islands
       tied to their sources; the core's own rows in
       ``signoff/a1_core.toml``.
   * - R6
     - A half-LSB unit on the outp side makes the residual span (0.5, 1.5]
       LSB.
     - moderate
     - The unit sinks from the I_p node while cal is high.
     - ``offset_residual`` and ``cancel_offset`` rows, and the logic
       testbench's rounding cases (``logic_bench``), whose known answers end
       0.9 units from zero where a unit on the wrong side ends 2.9 units
       away.
   * - R7
     - Zero-input trims land at code 64, where 64 units replace 63; a unit
       mismatch of 3 to 4 % makes that step 1 +- 0.4 LSB.
     - moderate
     - Unit sources of 16 um2 each, weights by counted instances.
     - Own row ``dac_mid_step`` (20 mismatch samples), the drawn DAC's row
       ``dac_mid_step`` in ``signoff/trim_dac.toml`` at every corner on its
       extraction, and ``offset_residual_mc``.
   * - R8
     - An 8 um2 lvt comparator input gives about 7 mV of offset.
     - moderate
     - Input devices of 30 um2 each, drawn as a cross-quad.
     - ``offset_residual_mc``, and the drawn comparator's row
       ``comparator_decisions`` (+-100 uV, +-1 mV and +-0.5 V) in
       ``signoff/comparator.toml`` at every corner on its extraction.
   * - R9
     - I_DAC/Gm moves with temperature and process, so the range is narrow at
       ss_cold and the LSB wide at ff_hot.
     - moderate
     - ff_hot budgeted with a wider LSB; the unit is sized for the range at
       ss_cold (see S1).
     - ``offset_residual`` and ``cancel_offset`` at ff_hot, own row
       ``cancel_offset_ss_full``.
   * - R10
     - gm*R_B within +-10 % gives steps of 11.6 to 12.4 dB.
     - moderate
     - gm*R_B held within +-5 %. The bias core is cascoded so that gm*R_B
       no longer follows the supply.
     - Own row ``bias_gm_rb`` and the ``gain_step`` rows.
   * - R11
     - a1_core had no vss, while its switches and resistor bodies tie to the
       substrate.
     - moderate
     - A vss port; switch bodies and resistor bodies on vss.
     - LVS of the drawn A1 core in ``signoff/a1_core.toml`` (one substrate
       net, vss, with the switch and resistor bodies on it).
   * - R12
     - With en as the only reset, a power-up with en high starts the flops
       anywhere.
     - moderate
     - en resets asynchronously and is released through two flops; en is low
       while the chip powers up.
     - ``logic_reset`` (the Icarus reset test, which fails on any unknown
       output) and the logic testbench's checks ``reset_en_low`` and
       ``en_toggle_reset``.
   * - R13
     - An unsynchronized gain change from 01 to 10 can pass through 00, so
       18 dB goes to 30 dB for a cycle.
     - moderate
     - Two-flop synchronizer; a value is taken only when two samples agree.
     - Own row ``cosim_gain_select`` (both bits change at a clock edge) and
       ``output_step``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A DAC sized for +-25 mV at tt spans only about +-18 mV at ss_cold, so
       a -20 mV input there ends at an end code with done asserted, and no row
       runs a near-full-range offset at ss_cold.
     - serious
     - The unit is a 23rd of the bias reference (0.42 uA at tt with the
       cascoded bias), which gives about +-34 mV at tt and +-28 mV at
       ss_cold, computed from the tail reference current of the ``bias``
       bench and the Gm of the ``a1`` bench (schematic).
     - Own row ``cancel_offset_ss_full`` (-24 mV at ss_cold, -221 uV
       residual in ``signoff run``, extracted core).
   * - S2
     - A bias that never starts settles at once on its own leakage, so a
       start-up time measured against the final value passes.
     - serious
     - The start-up figure returns the whole phase when the final core current
       is below a third of the designed 10 uA.
     - ``startup_power_on``, ``startup_enable`` and own rows
       ``startup_floor_power_on`` and ``startup_floor_enable``; the
       measurement's own test feeds it a bias that never starts.

Review of the first build
-------------------------

The first build met every built row on the schematic. This reading took its
netlists and the plan's new parts (drawn core, model, logic testbench and
faults), each finding with its failing case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - Every res_high_po was 1 um wide, a width the kit's generator cannot
       draw and Magic cannot extract, so R_D3 and R_D1 could not be drawn and
       LVS against the schematic would fail.
     - serious
     - Every resistor is sky130_fd_pr__res_high_po_1p41. R_B, R_D3 and R_D1
       are 8, 3 and 14 segments of one unit (l = 3.6 um), so their ratios are
       counts.
     - LVS of the drawn core in ``signoff/a1_core.toml``, own row
       ``bias_gm_rb`` and the ``gain_step`` rows at every corner, and the
       core's own rows ``core_gain_step_1`` and ``core_gain_step_2`` on the
       extracted netlist.
   * - R15
     - The selects could follow gain[1:0] half a clock after the rounding
       unit was released (about 9 mV at the output), so a step measured just
       after that release reads it as a gain-change step.
     - moderate
     - done and the selects wait for the second rising edge after cal falls
       (1.5 us), so calibration ended about 17.3 us after enable (18.3 us
       since R20).
     - Own row ``output_step_gain18`` (``channel_gain18`` bench, 18 dB
       requested from enable, at every corner) and ``cal_time``.
   * - R16
     - A bench of the core alone on a fixed bias current loses the gain
       tracking, because gm*R_D then moves with gm/Id over the corners.
     - serious
     - The core's bench (``a1``) biases it from lofcal_bias and loads it with
       a1_load, in both configurations.
     - Own rows ``core_gain_step_1`` and ``core_gain_step_2`` in
       ``signoff/a1_core.toml`` at every corner, and ``model_gain`` with own
       row ``model_step_1``, whose Gm simulations in the ``model`` bench use
       the same bias and load.
   * - R17
     - A halved Miller capacitor doubles each op-amp's crossover, and the
       loops in place keep 65 degrees or more, so the 45 degree rows cannot
       see it.
     - moderate
     - Each op-amp's crossover in place, divided by f_rc = 1/(2 pi R_FB C1)
       of the same corner, is held between 25 (the biquad's Q) and 66 (the
       second pole and the noise bandwidth).
     - Own rows ``opamp1_crossover`` and ``opamp2_crossover`` and the planted
       fault ``fault_miller_half`` (see R26 for the drawn op-amp).
   * - R18
     - A degeneration fault planted in the schematic alone moves nothing once
       the channel simulates the extracted core, and one planted in the
       layout alone is the layout fault again.
     - moderate
     - One patch halves R_D3 in both views.
     - The planted faults ``fault_degeneration_half`` (fails
       ``gain_step_1``, 10.60 dB at tt) and ``fault_degeneration_half_model``
       (fails own row ``model_step_1``), one patch in both views, rebuilt
       with ``make layout`` before the run. LVS still matches under it, so
       the row and not LVS catches it. Under it the model's 18 dB setting
       reads 19.75 dB at tt against 17.83 dB without it.
   * - R19
     - An offset sweep through the model on typed-in parameters goes stale
       after any change to the circuits.
     - moderate
     - The sweep runs inside the model bench, after the block simulations
       that give its parameters at that corner.
     - Own rows ``model_sweep_offsets``, ``model_sweep_failures`` and
       ``model_sweep_residual`` at every corner, from the ``model`` bench,
       which writes the parameters it simulated to its run folder and reads
       nothing from an earlier run.

Review of the calibration schedule
----------------------------------

The model bench's sweep at ss_cold showed that the plan's settling rule is
too short for bits 2 to 0 (design notes, "Low bits decided on a ringing
output"). Every strobe now comes 1.5 us after the previous decision, and the
first three cycles after release. This change was reviewed like the plan, by a
reader who saw only the requirements, the plan and the change, and who worked
the start-up, settling, timing and sequence cases through with numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - At ss_cold the biquad in place has f0 = 1.48 MHz and Q = 1.07, and
       0.5 us after a code step the output still rings by 11 % of it, about
       0.9 DAC units after the bit 3 decision. The bit 2 decision can then go
       the wrong way, and the search ends one code off (392 uV against the
       220 uV of half a code step).
     - serious
     - Two cycles for every bit and three cycles from release to the first
       strobe. The worst error left at a strobe is 0.11 units at ss_cold, and
       calibration ends 18.3 us after enable, 19.0 us if en arrives just
       after a rising edge.
     - Own rows ``model_sweep_failures`` at every corner and ``cal_time``,
       and the logic testbench's check ``strobe_timing``, which now asks for
       1.5 us before every strobe.
   * - R21
     - With three cycles from release, the first strobe can come 4.0 us after
       enable. The filter needs 1.3 us at ss_cold to settle from a
       full-scale output to within one unit, so a bias start-up that used
       the locked 5 us would leave the MSB decision several units off.
     - moderate
     - Start-up after enable is held to 2.5 us (0.36 us at worst with the
       drawn bias four units wide).
     - Own row ``startup_enable_search`` at every corner.


Third review: past the first release
------------------------------------

With the single channel signed off and its A1 core drawn, the plan's next
parts were read against the netlists and benches: probes out of the product
netlists, the op-amp, comparator and DAC drawn, the I/Q pair with one bias
and one controller, and the large-signal figures. R22, R23 and R28 belong to
the pair, which is built and held by the rows of ``signoff/lofcal_iq.toml``.
R27 belongs to the blocker work, which is built and held by its own row and
planted fault in ``signoff/lofcal_baseband.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - A pair run that calibrates with +10 mV at I and -10 mV at Q and then
       changes gain moves the I output by about 238 mV at 30 to 18 dB,
       whatever the switches do, because an input offset is amplified with
       the gain.
     - serious
     - The pair's offset run reads the residuals only, and the gain steps
       are read in a zero-input run of their own.
     - ``iq_offset_residual_i`` and ``iq_offset_residual_q`` (calibration
       only, +10 mV at I and -10 mV at Q) and ``iq_residual_i``,
       ``iq_residual_q``, ``iq_step_i`` and ``iq_step_q`` (zero input, gain
       changes), each at the three corners.
   * - R23
     - One channel's -3 dB frequency spreads with sigma = 0.27 %, so I and Q
       differ in phase at 1.92 MHz with sigma near 0.55 degree and the worst
       of 20 samples sits near the 1 degree row.
     - serious
     - Each channel's -3 dB frequency budgeted at sigma <= 0.18 %, with area
       spent on the biquad's passives and the op-amps' bias mirrors.
     - ``iq_phase_imbalance`` in the ``iq_ac`` mismatch run (20 samples at
       tt, every sample within 1 degree), with each channel's f(-3 dB) and
       the stretch row ``iq_bandwidth_imbalance`` printed beside it. R_P is
       drawn 5.73 um wide and R_FB, R2 and R_Q 2.85 um wide, because the
       resistors set most of the spread (design notes, "Where the I/Q
       imbalance comes from").
   * - R24
     - The model bench drives the biquad through zero-amp sources in
       lofcal_channel and dcop reads a probe in a1_load, so moving the
       probes out of the product would stop both benches.
     - serious
     - Every bench that named a probe was listed first (design notes,
       "Probes out of the product netlists"). The benches that break or
       drive a loop (``stability``, ``model``, ``dcop``) include
       ``benches/probed.sp``, their own copies of the four levels with the
       probes, in place of ``benches/levels.sp``.
     - ``model_gain``, ``model_step_1`` and the sweep rows at every corner,
       the five margin rows, and ``tests/test_levels.py``, which holds each
       copy equal to its product level apart from its probes and fails on a
       copy that differs in a device, a net, a port or a source value.
   * - R25
     - CI took 20 min with only the core extracted, ngspice's expansion of
       the extracted netlists grows faster than their device count, and
       every ``reset`` pays it again.
     - serious
     - Gains and codes are switched with ``alter`` on static sources in the
       ``a1``, ``ac``, ``dac``, ``drift`` and ``iq_ac`` benches (the pair's
       mismatch run pays one expansion a sample), each drawn leaf states
       a finger budget in its script, and every channel run's time at tt is
       recorded before and after each extraction (design notes, "CI time
       with the drawn leaves"). The decks that solve the extracted channel's
       operating points, sweeps and frames use KLU where it gives the
       default solver's figures (design notes, "KLU in the benches"). The
       blocker bench runs on static levels and a fixed code, two runs of
       3.5 us a corner switched with ``alter``, with its step capped at
       2 ns, and the pair's transient frame uses KLU.
     - The CI time of each landing on a clean clone, under 30 minutes on 8
       cores. With the pair, two runs of the same benches took 27 min 52 s
       and 31 min 26 s (design notes, "CI time with the pair"). With the
       blocker bench and its fault, the first run took 30 min 37 s, and
       after the reordering and shorter blocker runs 28 min 13 s and, on the
       same benches, 30 min 28 s, so the bound is held without margin (design
       notes, "CI time with the soft switching").
   * - R26
     - Once the op-amp is drawn, a Miller fault patched into the schematic
       alone reaches no bench, because every bench simulates the extracted
       op-amp.
     - moderate
     - One patch halves both Miller capacitors in spice/opamp_main.sp and in
       layout/opamp_main.tcl, and ``make layout`` rebuilds the GDS before
       the run.
     - The planted fault ``fault_miller_half``, which fails
       ``opamp1_crossover`` at tt and ss_cold, and the same patch as
       ``fault_miller_half_opamp2``, which fails ``opamp2_crossover`` at
       every corner. At ff_hot op-amp 1's crossover under the fault reads
       61.3, inside its window, because the 0.12 pF that the drawing adds
       beside each capacitor does not halve; that miss stands in
       ``signoff/pending``.
   * - R27
     - With a 15 MHz blocker at the input, the blocker's own feed-through
       (about 6.6 mV peak at tt, 15 mV at ff_hot) reads as a gain-change
       step, and the series switch's turn-on is not slowed.
     - moderate
     - The step is the difference of twin runs with the same blocker, with
       and without the change, averaged over one period of the blocker,
       because the feed-through itself differs between the two gains (its
       plain difference reaches 10 mV at ff_hot). The series switch is
       slowed through its threshold at turn-on and turn-off, at a point that
       a replica of the switch finds at every corner.
     - Own row ``output_step_blocker`` at the three corners (1.01, 2.13 and
       1.50 mV at tt, ss_cold and ff_hot), and the planted fault
       ``fault_ramp_lost`` (the ramp capacitor left out), which it fails at
       every corner (87.6, 13.5 and 110.1 mV).
   * - R28
     - Verilator is two-state, so a Q search register left out of the reset
       reads 0 in every ngspice run and no row fails.
     - moderate
     - The two-channel logic gets its own testbench cases, Icarus reset test
       and flow, each as its own row.
     - ``logic_iq_bench`` (29 checks, among them each channel's own search,
       one gain edge for both and both registers reset), ``logic_iq_reset``
       (every output bit of lofcal_iq_ctrl, d_i and d_q included), and
       ``flow_iq_slack_slow``, ``flow_iq_slack_fast`` and
       ``flow_iq_violations``. The planted fault
       ``fault_sar_keep_inverted_iq`` runs the keep fault against the
       two-channel testbench.


Fourth review: the remaining leaves and the macros
--------------------------------------------------

With five leaves drawn, the plan's remaining leaves, the assembly of the
channel and pair macros and the CI budget were read against the netlists by
hand calculation. R31, R33, R34 and R35 belong to the leaves drawn since,
and R30 to the CI time. R29 and R32 belong to the macros, which are not
built yet and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - The channel macro leaves lofcal_bias out, while lofcal_channel holds
       the bias, so the macro has no level to match in LVS and a pair of
       two lofcal_channel holds two biases.
     - serious
     - lofcal_path holds what one channel owns, with the bias lines as
       ports; lofcal_channel is lofcal_bias and one lofcal_path, lofcal_iq
       lofcal_bias and two.
     - Not built yet: LVS of both macros against their levels, which come
       with the macros.
   * - R30
     - The models configuration's rows, the pair's benches and the new
       extractions do not fit 30 minutes on 8 cores.
     - serious
     - Every transient deck whose figures equal the default solver's uses
       KLU, ``.noise`` keeps the default solver, and each configuration's
       CPU-seconds and the clean-clone CI time are recorded at each landing.
     - The CI time of each landing on a clean clone: with the ten leaves
       extracted 1178 s against 1059 s for the last landing's commit on the
       same machine, 11 % more (design notes, "Channel run time with ten
       extractions" and "CI time with ten extractions").
   * - R31
     - K = 8 in the bias leaves 0.63 to 0.77 of the gain spread rather than
       half, and moves gm*R_B out of its row.
     - serious
     - K stays 4, and every beta-multiplier device grows fourfold at the
       unit's current density, which keeps gm*R_B and the segment counts.
     - ``bias_gm_rb`` at the three corners (1.300, 1.276 and 1.293 on the
       drawn bias, and the same row in its own configuration), and the
       stretch row ``gain_max_sigma_mc``, the sigma of the 30 dB gain in the
       mismatch run against 0.11 dB: 0.25 dB before, 0.105 dB on the
       schematic and 0.083 dB on the drawn bias. ``gain_step_1_mc``'s lowest
       sample moved from 11.70 to 11.94 dB.
   * - R32
     - The supply drops between the bias's vdd and each core's tails, which
       set the pair's gain imbalance, are never simulated.
     - serious
     - One vdd star from the bias to every tail array, or a current to each
       channel turned into vbp beside its tails; the pair macro extracted
       with resistance.
     - Not built yet: the pair macro's I/Q gain row on a resistive
       extraction with the drop to each tail array printed.
   * - R33
     - A MIM's first terminal is its top plate, and a supply strap over C1
       puts some 140 fF of supply on a summing node.
     - moderate
     - The top plate of C1 and C2 faces the summing node and is written
       beside each capacitor in spice/tow_thomas_rc.sp and in its script;
       the leaf has no metal5 and no strap over the capacitors.
     - LVS of tow_thomas_rc and its rows ``biquad_f0`` and ``biquad_q`` on
       its extraction (1.83 MHz and 1.086 at tt), and every channel bench,
       which simulates that extraction.
   * - R34
     - The RC pole alone reads 13 % high, because C_P is drawn short for A1's
       gates.
     - moderate
     - The pole's row loads rc_pole with the A1 core at 30 dB.
     - ``rc_pole_frequency`` in ``signoff/rc_pole.toml``: 1.97, 1.63 and
       2.45 MHz at tt, ss_cold and ff_hot, with 2.07 MHz at tt printed
       without the core.
   * - R35
     - A bench of a1_load alone needs a stand-in for A1's 150 uA a side.
     - moderate
     - The row runs a1_load with the A1 core and lofcal_bias.
     - ``a1_output_cm`` in ``signoff/a1_load.toml``: A1's output common mode
       above vcm at 63.9, 48.3 and 87.6 mV (tt, ss_cold, ff_hot), against a
       window of 35 to 110 mV that a swapped sense pair or a loop gain a
       quarter as large fails.
   * - R36
     - Gain changes draw charge from vcm, whose source the benches kept ideal.
     - moderate
     - The datasheet names a source of at most 100 Ohm, and every channel
       bench drives vcm through it.
     - Every channel row.
