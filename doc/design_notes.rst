Design notes
============

Each entry is a failure met while the channel was designed, with its cause and
the fix that went in. Figures are from the schematic, run with
``signoff sim signoff/lofcal_baseband.toml BENCH``.

Bias and A1
-----------

gm*R_B spread of +-15 % over the corners
   The first A1 tails were copies of the beta multiplier's unit (L = 1 um)
   with their gates on the unit's diode. A tail runs at a drain-source voltage
   well above the diode's, so channel-length modulation made the A1 unit's
   current, and with it gm*R_B, move from 1.29 at ss_cold to 1.76 at ff_hot.
   The bias now has a separate tail reference (L = 4 um) that the nMOS mirror
   feeds, and A1's tails copy that device. gm*R_B was then 1.43, 1.51 and
   1.53 at ss_cold, tt and ff_hot (``bias`` bench), before the cascode below.

Start-up device left partly on
   The start-up sense device was a quarter unit, and the pull-down beside it
   was stronger than expected, so its node sat at 1.1 V at tt and the plain
   pMOS start-up device still conducted into the nMOS diode. The sense device
   is now a whole unit, and the node sits within 30 mV of vdd.

No operating point at ss_cold
   Every analysis at ss_cold failed with NaN node voltages from the first
   gmin step, also with the supply at 0 V. The cause is the kit's ss model of
   nfet_01v8 at exactly w = 0.42 um, l = 20 um at -40 C, the bias start-up
   pull-down. Neighbouring sizes are clean, so the device is now
   w = 0.5 um, l = 20 um.

A1 common-mode loop invisible to the stability bench
   a1_load senses and sinks at the same pins, so a probe between a1_load and
   the summing nodes separated two one-ports rather than breaking a loop, and
   Tian's method gave -58 dB everywhere. The probe now sits inside a1_load,
   between the sink drains and the pins where the sense pair looks (since the
   probes left the product, in the stability bench's own copy of a1_load,
   between its leaves a1_sink and a1_cmfb). The loop then shows 88 degrees at
   16 MHz at tt.

gm*R_B following the supply
   At the crossed corner ff_cold_1v98_rchigh (fast, -40 C, 1.98 V, resistors
   and capacitors high) gm*R_B read 1.69 and gain_step_1 12.54 dB, over the
   12.5 dB limit; at ss_hot_1v62_rclow it read 1.39. At tt alone gm*R_B went
   from 1.45 at 1.62 V to 1.58 at 1.98 V, and so did the core current. The
   four K-side units had their drains on the nMOS diode, so their
   drain-source voltage followed vdd while the diode-connected unit's did
   not, and channel-length modulation at L = 1 um moved the effective K. A
   cascode now sits under the K side, gated from a copy of itself in series
   with the diode, so both sides see Vsg of the unit (less I*R_B on the K
   side) at every supply. gm*R_B fell to 1.30 at tt, because the old 1.50
   owed part of itself to that modulation, so R_B is now eight unit segments
   rather than nine, which puts the counts 8:3:14 at gm*R_B = 1.33. Over the
   locked corners gm*R_B is 1.27 to 1.30 and over the crossings 1.25 to 1.38
   (``bias`` bench, schematic). The remaining supply term, about 4 % from
   1.62 to 1.98 V at tt, comes from the nMOS mirror: the copy's drain follows
   vdd, and the left branch's current rises 1.5 % against the right one's.
   The kit's nfet_01v8_lvt shows the same 2 % of channel-length modulation at
   L = 8 um as at 4 um, so a longer mirror does not help, and at 1.62 V and
   -40 C the copy has 0.36 V left, too little for a cascode. At
   ff_cold_1v98_rchigh the
   1.38 lies 6 % above typical, outside the plan's 5 % budget, while the gain
   steps it budgets stay within 12 +- 0.25 dB there (see the crossings
   below).

Op-amp and biquad
-----------------

Low DC gain
   The lvt input pair at L = 0.5 um had 50 uS of output conductance and the
   op-amp reached only 48 dB. The pair is now L = 1 um. At ff_hot the gain was
   still 45 dB because the first-stage outputs sat at the plain nMOS Vgs and
   pushed the input pair to the edge of saturation; the output stage is now
   nfet_01v8_lvt.

Output common mode 40 mV off
   The CMFB mirror ratio was 4.5 with unequal finger widths, so the
   narrow-width threshold shift upset it. A ratio of exactly 4 at equal finger
   width leaves 17 to 25 mV, which comes from channel-length modulation
   against the deliberately low CMFB gain.

All-outputs-high state
   With a fixed-bias share in the first-stage loads, an input pair driven off
   would hold both outputs high. The loads are now driven by the CMFB alone,
   and a 10 uA pull-up on each first-stage output turns the output stage on in
   that state. This was found by analysis and not reproduced in simulation.

Flicker noise against CMFB margin
   The biquad's noise was 4.2 uVrms with L = 1 um first-stage loads. L = 4 um
   cured the noise but put a pole on the CMFB gate line and left 33 degrees.
   L = 2 um with a larger CMFB degeneration resistor gives 3.1 to 3.3 uVrms and
   66 degrees or more.

CMFB loops that a probe in the level cannot break
   The op-amp's CMFB senses at its output pins, so a probe between an output
   pin and the passives leaves the CMFB loop closed inside the op-amp. The
   stability bench's copy of opamp_fd therefore has a zero-volt probe between
   the main amplifier's outputs and the pins where opamp_cmfb senses, at 0 V
   and 0 AC until the bench raises its AC magnitude. The differential loops
   use the probes in its copy of tow_thomas.

Stability bench driven by its input
   The first channel-level stability run showed op-amp 2's loop at -0.6 dB at
   DC. The bench frame gives the input source an AC magnitude of 1, which the
   ac and noise benches need, and that signal was superposed on Tian's
   injections. The stability bench now sets it to zero before the first
   injection.

Crossover window moved by the corners
   The first crossover rows held each op-amp's crossover in place between 45
   and 125 MHz. At the crossing ss_cold_1v98_rclow op-amp 2 crossed at
   134 MHz, because the op-amp's gm follows the constant-gm bias (1/R) and
   its Miller capacitor the MIM corner, so the crossover moves with 1/(RC)
   just as the biquad's f0 does. The stability bench now measures R_FB and C1
   replicas and prints the crossover over f_rc = 1/(2 pi R_FB C1). That ratio
   is 36 to 58 over the locked corners and the crossings, and 73 to 91 with
   both Miller capacitors halved, so a window of 25 to 66 holds the design
   and fails the slip at every corner (``stability`` bench, schematic).

Probes out of the product netlists
----------------------------------

Zero-volt probes and zero-amp sources used to sit inside opamp_fd, a1_load,
tow_thomas and lofcal_channel. Before any moved, these benches named them:

.. list-table::
   :header-rows: 1

   * - Bench
     - Probes it named
   * - ``stability``
     - vpr1, vpr2, ipr1, ipr2 in tow_thomas (both op-amp loops), vprobe in
       each opamp_fd (CMFB loops), vprobe in a1_load and iprcm in
       lofcal_channel (A1 common-mode loop)
   * - ``model``
     - iprcmp and iprcmn in lofcal_channel, which drive the biquad in place
       for its transresistance, f0 and Q
   * - ``dcop``
     - vprobep in a1_load, for the sink current

The planted fault ``fault_miller_half`` also carried the op-amp's probe lines
in its context. The op-amp is now two leaves, opamp_main and opamp_cmfb,
joined by the level opamp_fd, and a1_load is a1_sink and a1_cmfb joined the
same way. Each CMFB loop therefore passes nets between leaves, and the
probes sit at the same places as before, between the driving leaf's outputs
and the pins where the CMFB senses. The three benches include
``benches/probed.sp``, which holds their own copies of the four levels with
the probes, and every other bench includes ``benches/levels.sp``.
``tests/test_levels.py`` keeps each copy equal to its product level once its
probes are taken out and the probed nets are joined.

The margins and the model's figures before the move (the commit before it)
and after it, A1 core extracted and everything else schematic, at each corner
with ``signoff sim signoff/lofcal_baseband.toml BENCH --corner CORNER``:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before / after
     - ss_cold before / after
     - ff_hot before / after
   * - pm_opamp1, deg
     - 100.06 / 100.06
     - 104.09 / 104.09
     - 95.65 / 95.65
   * - pm_opamp2, deg
     - 95.39 / 95.39
     - 100.37 / 100.37
     - 89.75 / 89.75
   * - pm_cmfb1, deg
     - 67.29 / 67.00
     - 68.51 / 68.23
     - 65.58 / 65.33
   * - pm_cmfb2, deg
     - 69.33 / 69.03
     - 71.64 / 71.35
     - 67.69 / 67.42
   * - pm_a1_cm, deg
     - 87.61 / 87.52
     - 87.05 / 86.96
     - 91.01 / 90.92
   * - gain_error_db (model)
     - 0.0012 / 0.0012
     - 0.0011 / 0.0011
     - 0.0033 / 0.0033
   * - Biquad f0 MHz, Q, transresistance kOhm (model)
     - 1.820, 1.075, 19.78 / same
     - 1.482, 1.073, 21.72 / same
     - 2.295, 1.082, 17.54 / same
   * - Sweep failures, worst residual uV (model)
     - 0, 270.4 / same
     - 0, 219.7 / same
     - 0, 316.9 / same

The differential loops and the model read exactly as before. The CMFB and A1
common-mode margins lose 0.1 to 0.3 degrees to the 10 fF wire load that the
level now puts on the net between its two leaves (vcmfb in opamp_fd, b in
a1_load).

Comparator and DAC
------------------

Wrong decisions at +-1 mV
   At ngspice's default reltol the comparator's decisions alternated with the
   previous one. The latch nodes near 1.6 V carry a tolerance of about 1.6 mV,
   so the input was numerical noise. The comparator bench uses reltol = 1e-5
   and the channel benches 1e-4, where the last decisions of the search see
   several millivolts at the channel output.

DAC unit ratio moving with the corner
   A single wide reference diode against 1 um units shifted the unit current by
   -13 % and +12 % over the corners because of the narrow-width threshold
   shift. The reference is now 23 unit devices, so the ratio holds within
   0.3 %.

Comparator kickback
   A fast tail finished regeneration inside the 2 ns clock edge and kicked
   back several millivolts. A weak tail (w = 0.5 um, l = 4 um) brings the
   rising-edge kickback to about 1 mV, with a delay under 33 ns. The
   falling-edge reset still kicks 40 to 72 mV common mode onto the channel
   outputs. It arrives after q is latched and settles long before the next
   strobe.

Resistors
---------

Widths the kit cannot draw
   Every p+ poly resistor was 1 um wide, which the kit's generator does not
   draw and Magic does not extract. All of them are now
   sky130_fd_pr__res_high_po_1p41, re-lengthened to the same resistance at
   tt (R_FB, R2 and R_Q l = 84.77 um, R_P 6.59 um). The degeneration and R_B
   are counts of one segment, l = 3.6 um (1.107 kOhm at tt, of which about
   0.28 kOhm is the two end contacts), so their ratios hold whatever the
   contact resistance does.

The noise bench's resistor figure
   The check that poly resistors make noise printed about 113,000 because it
   took the square root of onoise_spectrum, which ngspice already gives in
   V/rtHz. The bench now prints the figure in nV/rtHz (12.87 at tt for
   10 kOhm) and its ratio to a plain resistor of the measured value at the
   same temperature, held between 0.9 and 1.1 by own row ``noise_rpoly``. A
   noiseless stand-in for the resistor gives a ratio of 0.

Layout of the A1 core
---------------------

Latch-up spacing in the long rows
   The tail rows (165 um) and the pair 12 rows (110 um) had well taps only at
   their ends, and Magic's full rules gave 317 LU.3 errors (p diffusion more
   than 15 um from a well tap). A well-tap strip in local interconnect now
   runs along each channel between rows, tied to the end tap columns, and
   the gate stubs cross it in metal1.

Generators that ignore the box
   The kit's device generators draw at the origin whatever the box is, so
   each device kind is drawn once in a cell of its own and placed as
   instances. Setting ``units microns`` broke the generators' contact
   drawing (an mcon below 0.17 um), so the script stays in internal units
   and gives every coordinate in um explicitly.

Switch gate contacts
   At L = 0.15 um the generator puts gate contacts on alternate sides, and
   forcing them on both sides let the poly pads overlap the diffusion and
   make stray transistors. Both contacts are on top, joined by a poly and
   local-interconnect bridge.

Centres of pair 12 and the islands
   Pair 12's centre first sat 0.8 um from the centre of the pair 3 and 1
   islands, because the channels above the rows differ in height. The row
   spacing above row a now matches the one below row b, so every group
   shares one centre.

Layout of the op-amp, comparator and DAC
----------------------------------------

The op-amp's two leaves, the comparator and the DAC carried no estimated wire
loads of their own, so none had to go when their extractions came in. The
loads on the nets between blocks stay in the levels (10 fF on signal nets,
50 fF on vcm and the bias lines), and each level that joins two leaves puts
10 fF on the net between them.

Crossover moved by the drawn op-amp
   With both op-amps extracted, op-amp 1's loop in place crossed at 36.4,
   39.0 and 31.4 times f_rc (tt, ss_cold, ff_hot) against 40.9, 43.1 and
   35.7 on the schematic. Fitting the crossover with the Miller capacitor
   halved gives about 0.12 pF that the drawing adds beside each 1.17 pF
   capacitor. Under the Miller fault op-amp 1's ratio was then 66.5 at tt,
   0.5 over its window. The capacitors are now 22.59 um square (1.04 pF),
   which puts the loops back where the schematic had them (40.7, 43.7 and
   35.1) with margins of 83 degrees or more for the op-amp loops and 61.6
   degrees or more for the CMFB loops (``stability`` bench, extracted
   leaves). Under the fault op-amp 1 reads 72.8 and 78.9 at tt and ss_cold
   but only 62.3 at ff_hot, because the drawn share does not halve. The fault
   is caught at ff_hot by op-amp 2's crossover (72.3, fault entry
   ``fault_miller_half_opamp2``) and by ``pm_cmfb2`` (37.2 degrees), and the
   miss of op-amp 1's row there stands in ``signoff/pending``. With the
   wider filter resistors of the I/Q pair the fault reads 71.8, 77.9 and
   61.3 for op-amp 1, 71.4 for op-amp 2 and 37.1 degrees for ``pm_cmfb2`` at
   ff_hot (clean-clone CI run with the pair).

Via stack beside the Miller capacitor
   The metal3 of the via stack that reaches the capacitor's top plate sat
   0.6 um from its bottom plate, which Magic (capm.11) and KLayout (capm.2b)
   refuse, and the island was under metal3's minimum area. The stack now sits
   1.7 um away on a 0.6 um square. A via3 painted 0.28 um wide is also under
   Magic's 0.32 um rule.

Miller fault and fixed wiring
   With the capacitor halved, wiring drawn for the full size missed both
   plates and LVS failed under the fault. The script sizes the capacitor
   from one variable and ends the output buses and the top-plate strap
   relative to it, so the patch changes that variable alone.

Comparator offset from the wiring
   In the extracted comparator 0.01 fF more on xa or outa alone moves the
   decision by 50 to 100 uV at tt, against the +-100 uV case of the
   comparator bench. Every wire near those nodes is therefore a mirror image
   or one of four balanced full-width crossings. Three couplings had to be
   moved: the clock track crossed the outb load inverter's gate (130 aF) and
   now leaves on metal3 at the bottom edge, the output buffer's q bus ran
   beside outa (78 aF) and the buffer now sits next to the centre line, and
   inn coupled 105 aF more than inp to the x nodes until both gate tracks got
   vdd shields and equal stubs. outa and outb now differ by 5 aF and xa and
   xb by 0.2 aF. The extracted comparator decides within 10 to 20 uV of zero
   at every corner, and its delay grows from 18 to 34 ns at tt (63 ns at
   ss_cold, against a 0.5 us read window).

Wells of the generators
   The kit's pMOS generator draws its own n-well, which reaches up to
   0.82 um past the device. In the comparator and in the DAC's inverter row
   it left notches against the shared well (nwell.2a, hvi.5), so the shared
   well now covers them.

DAC switch rows
   The outn switch row is the mirror image of the outp row. Positions given as
   signed offsets and then mirrored by sign put the outp row on the wrong side,
   with its gate vias on other nets' strips, and LVS found vdd shorted to
   d0 to d5. Positions are now distances from the centre line with the sign
   set by the side. Magic also takes a dot in a cell name as a file suffix,
   so the 0.5 um switch's cell is trim_dac_sw05.

CI time with the drawn leaves
   Each extraction was added to the channel deck in turn, and the same
   deck at tt was run by ngspice alone, one thread each and four decks side
   by side, with ``rusage all`` at its end:

   .. list-table::
      :header-rows: 1

      * - Extracted
        - Equations
        - Expansion, s
        - Transient load, s
        - Whole run, s
      * - A1 core
        - 4619
        - 13.1
        - 53.1
        - 94.5
      * - core and DAC
        - 4933
        - 20.0
        - 60.4
        - 117.9
      * - core, DAC and comparator
        - 4963
        - 20.3
        - 59.9
        - 113.1
      * - core, DAC, comparator and both op-amps
        - 5427
        - 22.7
        - 68.3
        - 128.9

   Run two at a time, the core-only and core-and-DAC decks took 107.8 and
   109.6 s, so the machine's load moves these times by about 10 %. The DAC
   brings 241 devices (58 of them its dummy ring), the comparator 33 and the
   op-amp 82 a copy. The whole channel run at tt therefore grows by about a
   third, most of it in the op-amps' extra fingers and wiring nodes.

   With every leaf extracted, ``.ci/run`` on a clean clone with an empty HOME
   took 1727 s, where the plan allowed 30 minutes. The models
   configuration's rows took 1298 s of it and its faults 263 s, and the block
   configurations ran one after another behind them. Three changes brought
   the same run to 1429 s: the block configurations now run beside the
   channel's (``make signoff`` prints each run's output whole once all have
   ended), the ``startup`` bench caps its internal step at 20 ns, and the
   ``stability`` bench's sweeps start at 10 kHz rather than 100 Hz. The
   margins and crossovers read the same to four digits. The start-up times
   moved by up to 4 % (0.091 to 0.087 us after enable at ff_hot, 1.021 to
   1.004 us after the ramp at ss_cold), far inside their 2.5 and 5 us
   limits.

I/Q pair
--------

One bias for two signal paths
   lofcal_channel held the bias and the whole signal path in one level, so a
   pair of two channels would have held two biases. The bias's own mismatch
   moves a channel's whole gain (sigma 0.22 dB at 30 dB in the mismatch run),
   and two biases would put that spread between I and Q. The signal path is
   now the level lofcal_path, whose ports take vbp and the four bias currents.
   lofcal_channel is lofcal_bias and one lofcal_path, and lofcal_iq is
   lofcal_bias and two. lofcal_bias has a second set of current outputs (both
   op-amps, the A1 CMFB and the DAC) for the Q channel, which the single
   channel leaves open, so they carry no current there. The ``stability``,
   ``model`` and ``dcop`` benches reach the probes through ``xchan.xpath``,
   and ``benches/probed.sp`` holds a copy of lofcal_path with the
   summing-node injection in place of the copy of lofcal_channel. With the
   old filter resistors the single channel read exactly as before at tt: gain
   steps 12.001 and 12.001 dB, attenuation at 5 MHz 24.92 dB, DC gain 31.016,
   residual -270.56 uV, output step 0.437 mV, calibration 18.303 us and power
   3.2131 mW (``signoff sim signoff/lofcal_baseband.toml ac channel --corner
   tt``, extracted leaves).

KLU in the benches
   ngspice's default solver spent most of each run in the operating points:
   a pair sample of ``iq_ac`` took about 40 s for each of its three sweeps,
   nearly all of it in the sweep's operating point, so the number of ac points
   hardly mattered. With ``.options klu`` the same sweeps took 13 s each, and
   every figure agreed to the last digit printed. The decks that solve
   operating points, sweeps and transients of the extracted channel therefore
   use KLU: the channel frame (``channel``, ``channel_offset``,
   ``channel_gain18``), ``ac``, ``stability``, ``iq_ac`` and the decks of the
   ``drift`` and ``model`` benches. ``noise`` keeps the default solver, because
   KLU breaks .noise.

   Side by side at tt, two runs at once, the ``channel`` bench gave the same
   figures to every digit printed with both solvers (residual -270.56 uV,
   output step 0.43681 mV, calibration 18.303 us, power 3.2131 mW, DC gain
   31.017) in 168 s with KLU against 225 s. All 34 runs of the channel frame
   (three corners, the 20-sample mismatch run and every offset) then converged
   with KLU and met their rows. The ``ac`` bench gave the default solver's
   figures to seven digits at the three corners (DC gain 31.0165, 30.3038 and
   30.7905, steps 12.0008 and 12.0011 dB at tt). The ``stability``, ``model`` and
   ``drift`` benches gave the default solver's figures to the digits printed,
   at the three corners and in the 20 drift samples. In the pair's ``iq_ac``
   mismatch run the gain imbalances agreed to every digit, and the phase and
   bandwidth imbalances moved by at most 0.0001 degree and 0.003 %, because
   each operating point converges only to ngspice's default tolerance.

   The pair's transient decks first kept the default solver, because with
   KLU their operating point at ss_cold failed dynamic gmin, true gmin and
   source stepping. With more DC iterations (``.options klu itl1=500``) and
   the soft switch drive both decks converge by dynamic gmin stepping at
   every corner, so ``frame_iq_logic.sp`` now uses KLU. Run side by side by
   hand, ``iq_offset`` at ss_cold took 250 s with KLU against 288 s, with
   every figure equal to the digits printed (residuals 92.8139 and
   -92.7033 uV, gains 30.1133 and 30.1491). ``iq`` at tt took 347 s against
   499 s, with the same residual, calibration time and power, and the step
   read 3.294 mV against 3.305 mV in signoff's own run of the default
   solver. Its own runs of the same deck can differ from a hand run in the
   last digits (93.90 against 92.81 uV for that ``iq_offset`` residual).

CI time with the pair
   ``.ci/run`` on a clean clone with an empty HOME took 1672 s (27 min 52 s)
   on this machine's 8 cores, with every configuration in SIGNOFF PASS but
   lofcal_crossings, which is OPEN on its recorded row. The run times of each
   configuration's simulations and commands, each from its run folder's
   first to last file, added up to 12355 s for lofcal_baseband, 6200 s for
   lofcal_iq (``iq`` 2569, ``iq_offset`` 2095, ``iq_ac`` 1245, ``flow_iq``
   273), 316 s for lofcal_crossings, 21 s for a1_core, 18 s for comparator,
   9 s for trim_dac and 6 s for opamp_fd, 18925 s in all. The configurations
   run side by side, so the load stood near 14 a quarter of an hour in, and
   each run's time includes its wait for a core. The pair adds about a third
   to the machine's work, and its transient benches on the default solver are
   the largest share of it.

   A second clean-clone run of the same benches (after a change to the
   measurement scripts alone) took 1886 s (31 min 26 s), over the 30 minutes,
   with the same verdicts and every figure equal to the first run's. Its run
   times added up to 13507 s for lofcal_baseband (9 % more), 7657 s for
   lofcal_iq (24 % more; ``iq`` 3193, ``iq_offset`` 2589, ``iq_ac`` 1548,
   ``flow_iq`` 308), 424 s for lofcal_crossings (34 % more), 27 s for
   a1_core, 23 s for comparator, 7 s for trim_dac and 7 s for opamp_fd,
   21652 s in all. The machine was slower, so the CI time at this landing
   does not hold 30 minutes with any margin. The signoff runs used 14 to 20
   workers on the 8 cores for the first 1300 s, then 8, and 3 to 5 for the
   last 300 s (the faults, which start once every row has run).

Where the I/Q imbalance comes from
   With one bias and one controller, I and Q differ only in what each channel
   owns. We ran one channel's mismatch run at tt again with each group's
   mismatch removed in turn (scratch copies of the ``ac`` deck that also print
   the phase at 1.92 MHz, extracted leaves). The table gives the share of the
   spread that each group carried:

   .. list-table::
      :header-rows: 1

      * - Group
        - Phase at 1.92 MHz, sigma
        - f(-3 dB), sigma
      * - every resistor and capacitor of the filter
        - 0.174 deg
        - 0.209 %
      * - R_P alone, 1.41 x 6.59 um a side
        - 0.174 deg
        - 0.185 %
      * - R_FB, R2 and R_Q, 1.41 x 84.77 um (by hand from the kit's spread)
        - 0.11 deg
        - 0.17 %
      * - C_P, C1 and C2 (by hand)
        - 0.004 deg or less
        - 0.005 % or less
      * - the op-amps' bias mirrors inside opamp_main
        - 0.101 deg
        - 0.023 %
      * - lofcal_bias's sinks for the two op-amps
        - 0.031 deg
        - 0.009 %
      * - all of lofcal_bias, whose core I and Q share in the pair
        - 0.105 deg
        - 0.031 %

   Twenty samples give each figure to about 15 %, which is why the filter's
   resistors together read no more than R_P alone.

   The kit's poly resistor varies with sigma = 2.06 % / sqrt(W L) in its
   body, so R_P, at 9.3 um2 a side, led the spread. The MIM capacitors match
   to 0.01 % at their areas and hardly count. R_P is now drawn 5.73 um wide
   (l = 30.42 um) and R_FB, R2 and R_Q 2.85 um wide (l = 172.59 um), each at
   its old resistance to 0.3 Ohm. Passive area grows by about 2,560 um2 a
   channel. One channel's f(-3 dB) then spreads with sigma = 0.079 % (from
   0.197 % in the same seeds) and its phase at 1.92 MHz with 0.163 deg (from
   0.261 deg). What is left of the phase spread is mostly the op-amps' bias
   mirrors, drawn inside opamp_main. The pair's own mismatch run is in the
   datasheet.

   The wider resistors add poly-to-substrate capacitance (52.7 fF a biquad
   resistor against 13.0 fF), which lowers each loop's crossover over f_rc by
   about 1 % and the phase margins by about 0.5 degree. The kit's width offset
   weighs less on a wide resistor, so R_FB now moves by +0.38 % at ss_cold and
   -0.39 % at ff_hot against the 1.41 um segments of R_B and R_D, and the DC
   gain by as much. Every row of the ``ac``, ``noise``, ``stability``,
   ``biquad`` and ``opamp`` benches holds at the three corners; the largest
   moves are the DC gain at ss_cold (30.19 to 30.30) and the attenuation at
   5 MHz at ff_hot (19.00 to 18.90 dB).

Logic
-----

Gain change on the rounding unit's release
   Dropping cal removes the rounding unit, one unit through R_FB or about
   9 mV at the output, and the selects could follow gain half a clock later.
   done and the release of the selects now wait for the second rising edge
   after cal falls (1.5 us), and calibration ended 17.3 us after enable
   (``cosim`` bench), 18.3 us since every bit gets two cycles (below). The
   ``channel_gain18`` bench requests 18 dB from enable, so its first gain
   change comes as early as the logic allows.

Low bits decided on a ringing output
   The first schedule gave bits 5 to 3 two cycles and bits 2 to 0 one, so
   their strobes came 0.5 us after the previous decision. The model bench's
   sweep found this at ss_cold, where the biquad's f0 is 1.48 MHz and Q 1.07
   in place, lower than the plan's 1.55 MHz. After 0.5 us the output still
   rings by about 11 % of the last code step, close to one DAC unit after the
   bit 3 decision, so the bit 2 decision can go the wrong way. Four of the 45
   offsets ended one code off (residual up to 392 uV against the 220 uV of half
   a code step), and a sweep of 401 offsets with the same parameters missed
   56 times (worst 417 uV). The tt and ff_hot sweeps passed. Every strobe now
   comes 1.5 us after the previous decision, and the first strobe comes three
   cycles after release rather than five, which still leaves 4.3 us from
   enable for the bias (0.12 us at worst in the ``startup`` bench) and the
   filter. Calibration now ends 18.3 us after enable, and the 401-offset sweep
   at ss_cold has no miss. The transistor channel with -1.59 and +1.59 mV
   applied at ss_cold, the two offsets nearest the model's misses, ended at
   -52 and +52 uV with the first schedule. Those offsets miss the narrow band
   in which the transistor channel's own bit 2 trial lands near zero, so no
   transistor run shows the miss itself.

Gain selects late
   The first RTL registered the gain value and then the selects, so sel12 and
   sel3 followed gain by 4.5 us. The selects now load directly once two
   synchronized samples agree, 3.5 us after a change.

One controller for two channels
   lofcal_ctrl takes the number of channels as a parameter. The sequencer,
   the trial bit, cal, done and the gain selects are shared, and each channel
   keeps its own code and comparator input, so lofcal_iq_ctrl adds only the
   seven flops of the Q code. With one channel the logic is the signed-off
   one: a Yosys equivalence check of the old and the new module proved every
   output equal, and the ``logic`` and ``cosim`` benches print the same lines
   as before. The flow's slack on lofcal_ctrl still moved from 0.31 and
   0.10 ns to 0.37 and 0.10 ns (``flow`` bench), because the loop over the
   channels gives synthesis other internal net names, which shifts placement.

Empty strings from a conditional in Icarus
   The two reset tests share their code, and a function that named a code bit
   returned ``cond ? $sformatf(...) : $sformatf(...)``. Icarus 13 returned an
   empty string from it, so a bit left out of the reset was printed without
   its name and ``benches/logic.py`` rejected the line as garbled. A scratch
   copy of the logic with the Q code left out of the reset showed it. The
   function now returns from an if and an else.

vlnggen output name
   With SystemVerilog sources alone, ngspice's vlnggen writes a library with
   no name and exits 0 even on failure, and it takes a top-module option as
   its own. The make rule runs it without that option, checks for the file and
   renames it.

Gain changes with a blocker
---------------------------

A gain change cut the blocker off at an arbitrary phase
   With the first drive every switch turned in about 0.2 ns. With a 15 MHz
   blocker of 100 mV peak differential at the input, the ``channel_blocker``
   bench (extracted leaves, tt) read 18.8 mV at the change from 30 to 18 dB
   and 20.7 mV at 18 to 30 dB, against 0.44 mV with zero input. Pair 12's
   gate carries the blocker after the RC pole, about 13 mV peak
   differential, and cutting it off at some phase leaves in-band energy that
   the biquad passes. We worked the drive out on a scratch bench: the
   extracted A1 core, the RC pole, lofcal_bias and a1_load, with op-amp 1's
   virtual grounds as ideal sources and the biquad applied to the summing
   current in Python. With ideal 0.2 ns switch waveforms it gave 9.2 and
   11.0 mV, and the same waveforms in the whole channel gave the same, so
   about half of the 19 to 21 mV came from the drive's fast edges through
   the core's wiring.

A ramp must be slow where the switch stops conducting
   A slow series gate filters the blocker only while the switch's resistance
   climbs from about 1/(2 pi 15 MHz C_g), some 3 kOhm against pair 12's
   3.5 pF, to a few tens of kOhm. That takes about 100 mV of gate voltage
   near vcm plus the switch threshold. What the gate holds afterwards is a
   sample of the blocker, attenuated according to how slowly the resistance
   grew, and the gate keeps it until the shunt pulls it to vcm. On the
   scratch bench at tt, a linear ramp of the series gate over the whole
   swing at 4, 2.5, 1.5 and 1 mV/ns gave 113, 23, 14 and 1.9 mV at 30 to
   18 dB, and an RC ramp to vss with a time constant of 0.6 and 1.0 us gave
   36 and 3.9 mV. A ramp that slow over the whole swing takes 1.5 to 2 us.
   The drive is therefore fast away from the threshold and slow only near
   it. On the way down a long copy of the switch, diode-connected to vcm,
   brings the gate quickly to about 100 mV above the threshold and fades
   there, and R_off (1.2 MOhm to vcm) takes the gate through the threshold
   at about 0.5 mV/ns. A replica of the switch, also sourced at vcm, then
   tells when the switch is off, and only then is the gate pulled to vss and
   the shunt ramped on. On the way up a precharge brings the gate to 0.67 V,
   well below every threshold, and R_on (600 kOhm to vdd) does the rest.

The shunt closed before the series switch had opened
   In a first version the shunt waited for the series gate to pass a NOR
   gate's input threshold. At ff_hot that threshold, about 1.05 V, lies above
   the point where the series switch stops conducting, so both switches
   conducted at once with 1.03 V on both gates, and the step read 16 mV. The
   shunt now waits for the replica and for a level detector whose weak plain
   pMOS holds its threshold at 0.65 to 0.68 V at every corner.

The replica tripped while the switch still conducted
   With a replica of one switch against its 0.5 uA load, the replica tripped
   at ss_cold while the gate still carried 8.5 mV peak to peak of the
   blocker, and the pull-down that follows cut it off: 7.5 and 7.8 mV at two
   of four blocker phases (scratch bench). The replica is now four switches
   wide, which moves the trip some 40 mV lower, and the same phases gave
   0.56 and 0.60 mV.

A fast precharge ran into the threshold
   A precharge that stopped when the replica began to conduct overshot by
   some 100 mV, because the replica's drain moves slowly against its weak
   load, and the step at 18 to 30 dB rose to 4.4 mV at tt (scratch bench).
   The precharge now stops at the level detector, and the slow rise through
   R_on covers the threshold at 0.6 to 1.7 mV/ns.

The zero-input step grew with the time the gate floats
   With soft switching each gate floats for some 300 ns between the shunt's
   opening and the series switch's turn-on. The drawn core routes the shu3
   rail past g3p with 0.65 fF and past g3n with 0.27 fF, so the shunt gate's
   fall left 0.56 mV between pair 3's gates, and the zero-input step at 6 to
   18 dB read 3.3 mV at tt (``channel`` bench, extracted leaves) where hard
   switching gave 0.44 mV. The shunt gate now rests at vcm rather than vss,
   which halves its swing after the opening, and the step read 1.49 mV.
   The rail's asymmetry itself belongs to the core's layout.

The soft drive at the three corners
   With the drive as committed (``signoff run signoff/lofcal_baseband.toml``
   in the clean-clone run of 28 min 13 s below, extracted leaves;
   ``switch_drive`` on the drive's schematic alone):

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
        - ff_hot
      * - Step with the blocker, 30 to 18 dB, mV
        - 0.67
        - 0.40
        - 0.74
      * - Step with the blocker, 18 to 30 dB, mV (row ``output_step_blocker``)
        - 1.01
        - 2.13
        - 1.50
      * - Plain difference of the twins, mV
        - 5.80
        - 4.67
        - 10.0
      * - The blocker's feed-through at 30 dB, peak, mV
        - 6.52
        - 3.47
        - 12.9
      * - Step with the blocker under ``fault_ramp_lost``, mV
        - 87.6
        - 13.5
        - 110.1
      * - Zero-input step, mV (``channel``)
        - 1.49
        - 2.68
        - 0.81
      * - Step with 18 dB from enable, mV (``channel_gain18``)
        - 0.75
        - 1.02
        - 0.54
      * - Shunt 90 % on after the select falls, us
        - 0.96
        - 0.80
        - 1.08
      * - Series switch 90 % on after the select rises, us
        - 1.39
        - 1.63
        - 1.18

   The plain difference of the twins holds the change of feed-through
   between the gains, three quarters of the 30 dB feed-through, so at ff_hot
   it reaches 10 mV with no disturbance at all in band. The row therefore
   judges the difference averaged over one period of the blocker. The
   planted fault, the ramp capacitor left out, leaves each series gate on
   some 0.15 pF of gates, and the row catches it at every corner, by the
   smallest margin at ss_cold. In the zero-input mismatch run the step spread
   from 1.13 to 3.76 mV.

CI time with the soft switching
   The first clean-clone ``.ci/run`` of this design, with the blocker bench
   on 4.3 us runs, took 1837 s (30 min 37 s). Its run times, each from its
   run folder's first to last file, added up to 13564 s for lofcal_baseband
   (``channel_blocker`` 300 s, ``fault_ramp_lost`` 829 s), 5193 s for
   lofcal_iq (``iq`` 1845 s and ``iq_offset`` 1375 s with KLU, against 3193
   and 2589 s on the default solver in the last landing's second run),
   412 s for lofcal_crossings, 29 s for a1_core, 21 s for comparator, 11 s
   for trim_dac and 6 s for opamp_fd, 19238 s in all. The rows of
   lofcal_baseband ended with ``cancel_offset_ss_full``, an own row that
   started last, and the faults then took 314 s, because signoff runs a
   fault's corners two at a time and the third corner of
   ``fault_ramp_lost`` waited for the first two.

   The three longest own rows (``cancel_offset_ss_full``,
   ``output_step_blocker`` and ``output_step_gain18``) now come first among
   the own rows and ``fault_ramp_lost`` first among the faults, and the
   blocker's runs are 3.5 us long with the changes at 0.6 and 2.2 us. That
   moved the blocker steps by at most 0.15 mV and the fault's by 0.3 mV.
   The second clean-clone run took 1693 s (28 min 13 s), with every
   configuration in SIGNOFF PASS but lofcal_crossings, OPEN on its recorded
   row. Its run times added up to 12563 s for lofcal_baseband
   (``channel_blocker`` 221 s, ``fault_ramp_lost`` 520 s), 5586 s for
   lofcal_iq (``iq`` 1944 s, ``iq_offset`` 1498 s), 388 s for
   lofcal_crossings, 20 s for a1_core, 17 s for comparator, 5 s for trim_dac
   and 4 s for opamp_fd, 18583 s in all. The faults took 198 s after the
   rows.

   A third run, after a change to the measurement scripts alone that gives
   the same figures, cloned to /tmp rather than beside the shared folder,
   took 1828 s (30 min 28 s), over the 30 minutes. The same configurations
   passed, with the lock check not applicable there because no locked copy
   sat beside the clone. Its run times added up to 13368 s for
   lofcal_baseband, 5706 s for lofcal_iq, 395 s for lofcal_crossings, 18 s
   for a1_core, 18 s for comparator, 8 s for trim_dac and 4 s for opamp_fd,
   19517 s in all. The same benches therefore take 28 to 31 minutes on this
   machine, and this landing holds the 30 minutes with no margin.

Large-signal figures
--------------------

``make large-signal`` runs the five benches of ``benches/large_signal.toml``
at one corner (``CORNER=tt`` unless given), three at a time, and prints one
table. It is not part of CI and holds no row. Every bench simulates the
channel with every leaf extracted, driven through the 200 Ohm a side source
of ``benches/source.sp``, with vcm through 100 Ohm and 1 pF on each output. The
selects are static sources that the decks switch with ``alter``, and the DAC
stays at code 64 without a calibration, which leaves -8.4 mV at the output
at tt (half an LSB, -0.27 mV at the input). Input levels are the peak
differential EMF of that source (vd), in V and in dBV, where dBV is 20 log10
of the peak.

``benches/large_signal.py`` reads each run's data and takes every tone by a
DFT over the whole common periods at the end of the run, integrated exactly
on the straight lines between the simulator's samples. Each deck starts
writing just before its settling ends, so the window never holds the
start-up. An IM3 product is referred to the input by the small-signal gain
at its own frequency, from an ac run in the same deck, and IIP3 = sqrt(A^3 /
A_IM3,in), with A the level of each tone. The script refuses an intercept
whose product grows by less than 2.5 or more than 3.5 dB per dB between the
lowest and highest level.

.. list-table::
   :header-rows: 1

   * - Bench
     - Input
     - Figures
     - Settling, window, step cap
   * - ``thd``
     - 200 kHz, sized from the ac gain for 0.5 V peak at the output
     - THD over harmonics 2 to 9
     - 3 us, 5 us, 10 ns
   * - ``compression``
     - 200 kHz for 0.1 V, then 0.63 to 2.5 V at the output in 1 dB steps
       (as if linear)
     - 1 dB point against the gain at 0.1 V, at the output and the input
     - 3 us, 5 us, 50 ns
   * - ``iip3``
     - 1 and 1.25 MHz, each tone 0.1, 0.14 and 0.2 V at the output
     - IIP3 of the worse product (0.75 or 1.5 MHz) at the lowest level, and
       its growth in dB per dB
     - 3 us, 4 us, 10 ns
   * - ``iip3_oob``
     - 10 and 20.2 MHz, 0.1 and 0.2 V each, 30 dB
     - IIP3 from the product at 0.2 MHz, and its growth
     - 2.5 us, 5 us, 1 ns
   * - ``blocker``
     - 1 MHz at 1 mV, with a 15 MHz blocker of 0, 0.1, 0.2, 0.4, 0.6, 0.8
       and 1 V, 30 dB
     - change of the small tone's gain, and the blocker that takes 1 dB
     - 2 us, 1 us, 1 ns

The small tone of the ``blocker`` bench sits at 1 MHz rather than 200 kHz
because its common period with the 15 MHz blocker is then 1 us, not 5 us.
Each run of a 1 ns bench takes about 40 s at tt, so that choice keeps the
bench near five minutes.

Results
~~~~~~~

Every figure below comes from ``make large-signal CORNER=<corner>``, that is
``signoff sim benches/large_signal.toml <bench> --corner <corner> --samples
0`` for each bench, on the design with every leaf extracted and vcm through
100 Ohm. The selects are static in these benches, so the switching itself
does not enter them. With five leaves extracted the same benches gave the
same THD, 1 dB points and in-band IIP3 within 0.2 dB, while the out-of-band
IIP3 rose by 0.5 to 0.6 dB and the blocker that takes 1 dB off the small tone
by 0.3 to 0.5 dB, because the drawn C_P puts the RC pole 4 % lower.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - THD at 0.5 V peak output, 200 kHz, 30 / 18 / 6 dB
     - 0.083 / 0.169 / 0.347 %
     - 0.146 / 0.306 / 0.668 %
     - 0.067 / 0.124 / 0.317 %
   * - Output 1 dB point, V peak, 30 / 18 / 6 dB
     - 0.99 / 0.98 / 0.96
     - 1.76 / 1.55 / 0.92
     - 0.81 / 0.80 / 0.80
   * - Input 1 dB point, dBV, 30 / 18 / 6 dB
     - -29.0 / -17.0 / -5.2
     - -23.8 / -13.0 / -5.6
     - -30.6 / -18.7 / -6.7
   * - In-band IIP3 (1 and 1.25 MHz), dBV, 30 / 18 / 6 dB
     - -8.8 / 0.2 / 9.4
     - -10.6 / -1.8 / 7.3
     - -8.3 / 1.2 / 9.5
   * - IM3 growth over the levels, dB per dB, 30 / 18 / 6 dB
     - 3.00 / 3.00 / 3.04
     - 3.00 / 3.01 / 3.06
     - 3.16 / 3.09 / 3.07
   * - Out-of-band IIP3 (10 and 20.2 MHz), dBV, 30 dB
     - 15.1 (5.69 V)
     - 15.2 (5.78 V)
     - 14.1 (5.06 V)
   * - IM3 growth out of band, dB per dB
     - 2.95
     - 2.94
     - 2.96
   * - Small tone's change with a 0.1 / 0.4 / 1 V blocker, dB
     - -0.03 / -0.40 / -2.26
     - -0.03 / -0.46 / -2.44
     - -0.03 / -0.42 / -2.45
   * - Blocker that takes 1 dB off the small tone, dBV
     - -4.0 (0.63 V)
     - -4.4 (0.60 V)
     - -4.2 (0.62 V)

In one run at tt the five benches took 61 s (``thd``), 275 s
(``compression``), 153 s (``iip3``), 251 s (``iip3_oob``) and 299 s
(``blocker``), and the whole target 7.5 minutes. With more jobs on the
machine the target took 11.3 minutes at tt, 10.6 at ss_cold and 11.4 at
ff_hot, with the ``blocker`` bench the longest at 7.5 to 8.4 minutes.

At 30 dB the distortion behaves like one cubic term at A1's input, where the
undegenerated pair 12 carries three quarters of the Gm. The in-band IIP3 at
tt gives a cubic term of about 13 per V squared (against the linear term) at
A1's differential input, behind the RC pole, and that term predicts the
other 30 dB figures: HD3 of 0.083 % at 16 mV and 200 kHz (0.083 %
simulated), an out-of-band IIP3 some 24 dB above the in-band one because the
pole takes about 14.5 and 20.5 dB off the tones at 10 and 20.2 MHz (23.9 dB
simulated), and a 1 dB blocker near 0.6 V at 15 MHz, where the pole takes
18 dB (0.63 V simulated). At 18 and 6 dB the degenerated pairs 3 and 1 carry
the signal with larger inputs, so the input-referred IIP3 rises by only 9 dB
for each 12 dB of gain.

The 1 dB point is not set by pair 12, which sees about 36 mV peak there at
tt, while the cubic term alone would take 1 dB only near 0.1 V. It is set by
op-amp 2's outputs, one of which reaches vss (13 mV at tt) at the peak. How
far the other output then goes depends on the output common mode, and op-amp
2's CMFB does not hold it at that swing: at tt it falls from 0.50 to 0.42 V
and at ff_hot to 0.38 V, so the outputs stop at 0.9 and 0.8 V peak
differential, while at ss_cold it rises to 0.81 V and the outputs swing
nearly rail to rail (1.6 V differential at 1.62 V). At that ss_cold peak the
tail of the CMFB's sense device on the high output has only 88 mV across it
(0.34 V at tt), likely too little to keep it saturated, so that sense branch
no longer follows the output. We have not traced the loop further. A
following ADC sees the common mode move between about 0.38 and 0.81 V once
the output passes 0.8 V peak differential. At 6 dB the input reaches about
0.5 V peak at the 1 dB point, where the degenerated pair 1 compresses as
well, so at ss_cold the 6 dB point stays at 0.91 V while the other gains go
on to the rails.

The decks use KLU. On the ``thd`` deck it gave the default solver's THD to
four digits (0.08333 % at 30 dB) and its fundamental to six, and on the
``blocker`` deck the same change at 0.6 V to 1e-5 dB (-0.96567 against
-0.96566 dB). Halving the 1 ns step cap moved that change by 0.002 dB and
the out-of-band IM3 product by 0.5 % (0.02 dB of IIP3). The 200 kHz runs
read the same THD from 2 us after the start on, the small tone under a 0.6 V
blocker had settled within 2e-4 after 2 us, and the out-of-band product
within 2e-5 after 2.5 us.

The remaining leaves drawn
--------------------------

Every leaf of the channel is now drawn: besides the A1 core, both op-amp
leaves, the comparator and the DAC, the bias (lofcal_bias), A1's load
(a1_sink and a1_cmfb), the switch drive (a1_switch_drive), the RC pole
(rc_pole) and the biquad's resistors and capacitors, which became the leaf
tow_thomas_rc. tow_thomas is now a level of two op-amps and that leaf, and
moving the passives into it changed no element. Every channel bench
simulates the ten extractions. Each new leaf has its pins on metal3 at the
edge that faces its neighbour in the floorplan of the plan's "Assembly"
section, and a configuration of its own with a row on that block alone.

Bias at half the gain spread
   The bias's own threshold mismatch moved every gain alike: in the 20-sample
   mismatch run at tt the 30 dB gain spread with sigma = 0.25 dB and the
   lowest ``gain_step_1_mc`` sample read 11.70 dB, the smallest margin of any
   row. Each beta-multiplier device now has four times the unit count at the
   unit's current density: four diode units against sixteen K units, both
   cascodes and the nMOS mirror four times as wide, and R_B as four parallel
   strings of its eight segments. That is four copies of the old core in
   parallel, so gm*R_B stays at 1.300 at tt while the threshold mismatch
   between the sides halves. With the bias still a schematic the spread fell
   to 0.105 dB and the lowest step to 11.90 dB (``signoff sim
   signoff/lofcal_baseband.toml ac --corner tt``, before and after the
   change). On the drawn bias, where every finger draws its own mismatch, the
   spread is 0.083 dB and the lowest step 11.94 dB (own stretch row
   ``gain_max_sigma_mc``, printed against 0.11 dB). The bias draws 139 uA
   at tt rather than 81 uA. The ``startup`` bench reads the core current
   from the drop across R_B against one string's replica in the bench,
   because an extracted leaf keeps no device names, and start-up after
   enable went from 0.175 to 0.195 us at tt.

gm*R_B of the drawn bias
   The extracted bias gives 1.300, 1.276 and 1.293 at tt, ss_cold and
   ff_hot, against 1.300, 1.266 and 1.297 on the schematic. The difference
   is the kit's model for an nf = 4 device against four one-finger devices,
   which is how Magic extracts the nMOS mirror and the tail reference:
   written as one-finger instances the schematic gives the extracted figures
   to four digits. At ff_cold_1v98_rchigh the row reads 1.372, still over
   its 1.365, and the fourth attempt is recorded with the other three.

C1 and C2 trimmed for the drawn fringe
   With the biquad's capacitors drawn as four MIM units a side at the
   schematic's area, the extracted f0 read 1.76 MHz at tt against 1.835 on
   the schematic. The kit's MIM model counts area only, and the extraction
   adds some 45 fF of fringe between the plates of each unit, 190 fF a
   side. The units are now 22.325 um rather than 22.765 um, which puts f0
   at 1.83 MHz on the extraction (``tow_thomas_rc`` configuration). C_P
   gains 0.86 pF in the same way and was left as drawn: with the A1 core's
   gates at 30 dB the pole reads 1.97 MHz at tt against its 1.92 MHz design,
   where the schematic alone gave 2.07 MHz (``rc_pole`` configuration).

Plates of the biquad's capacitors
   The top plate of C1 and C2 faces the summing node (sp and sn for C1, i2p
   and i2n for C2), and the bottom plate, with its 50 fF or so to the
   substrate, hangs on the op-amp output that drives it. The extraction puts
   24 fF on each summing node and 50 fF on each op-amp output. No metal5 and
   no supply strap crosses the capacitors. C_P is two antiparallel halves
   (top plate on outp in one, on outn in the other), so its bottom plates
   load outp and outn with 90.6 and 89.4 fF.

Off-grid unit coordinates
   The first tow_thomas_rc left half its nets open in the extraction. Unit
   coordinates written as w/2 + 0.93 fell off the 5 nm grid, and vias that
   rounded below their minimum size were dropped from the GDS. The script
   now places everything on grid coordinates, as the generator draws it.

Metal3 beside a MIM
   rc_pole's first draft ran metal3 of another net 1.0 um from a capacitor,
   and the kit asks for 1.34 um (capm.11), so its buses moved out to 1.6 um.
   In the switch drive the ramp capacitor's vss contact moved below the
   capacitor, because a via2 under it is refused, and the 12 pair's
   capacitor cell is mirrored to keep 1.2 um to other metal3.

Sink drains facing one way
   With a1_sink's drains facing the centre, each outp drain had a vss source
   0.9 um away while the outn drains faced each other, and outp carried 8.6
   fF to vss against 4.9 fF on outn. Every finger now has its source on the
   left (D A B B A D, one 24 um finger a letter), which gives 8.88 and 8.79
   fF. In a1_cmfb the outn gate track alone first crossed the row to its
   pin, 1.4 fF more than outp's. outp's track now runs on over the second
   sense device, which leaves 0.1 fF between them.

Slow level detectors in the drawn drive
   The switch drive's level detectors are ratioed inverters with a weak
   pMOS, so their outputs move slowly, about 6 ns for each fF at ss_cold. In
   the first drawing 35 fF of wiring on them, much of it coupling to their
   own inverted outputs on the next track, moved the rising dead time at
   ss_cold from 205 to 350 ns. With each detector beside its loads it reads
   303 ns (224 ns at tt, 212 on the schematic). The gate of each pair then
   floats longer before the series switch conducts, so the zero-input step
   at the gain changes grew at ss_cold from 2.67 to 3.25 mV, and in the
   mismatch run from 3.80 to 4.37 mV at worst (limit 10 mV). Two gate stubs
   of the drive's first drawing met at one x and shorted ser_low to ser,
   which LVS caught; the gate channel is now split into an nMOS half and a
   pMOS half.

A global that a loop overwrote
   The bias script's first build wrote no GDS: a loop variable named out
   replaced the painting helpers' global out, the GDS folder. The loop
   variable has another name now.

Inner nets that benches read
   The ``dcop`` bench reads a1_cmfb's inner nets a and t, ``bias`` reads
   x, gn and g1, and ``startup`` reads s2. An extraction keeps only the
   names labelled in the top cell, so each drawn leaf labels those nets.

Channel rows with ten extractions
   The table gives every row of ``signoff run signoff/lofcal_baseband.toml``
   with the five first leaves extracted and the rest as schematics (the
   redesigned bias included), and then with all ten extracted. Corner rows
   show tt and the range over the three corners, mismatch rows the range of
   the 20 samples. Both runs are from this machine, on the commit before the
   layout keys went in and on the commit that added them. C_P's split into
   two halves and the trimmed C1 and C2 came in between, so their effect is
   part of the second column.

   .. list-table::
      :header-rows: 1

      * - Row
        - Unit
        - Five leaves extracted
        - Ten leaves extracted
      * - ``offset_residual``
        - uV
        - -270.6 (-317.3 to -219.9)
        - -270.6 (-317.7 to -219.2)
      * - ``offset_residual_mc``
        - uV
        - -189.7 to 448.8
        - -295.8 to 259.2
      * - ``cancel_offset_tt``
        - uV
        - -166.7
        - -166.7
      * - ``cancel_offset``
        - uV
        - -152.1 to 152.1
        - -139.9 to 140.0
      * - ``output_step``
        - mV
        - 1.487 (0.808 to 2.670)
        - 1.486 (0.8005 to 3.251)
      * - ``output_step_mc``
        - mV
        - 0.7814 to 3.796
        - 1.018 to 4.369
      * - ``gain_step_1``
        - dB
        - 12.00 (11.88 to 12.02)
        - 12.00 (11.90 to 12.01)
      * - ``gain_step_2``
        - dB
        - 12.00 (11.93 to 12.02)
        - 12.00 (11.94 to 12.01)
      * - ``gain_step_1_mc``
        - dB
        - 11.90 to 12.10
        - 11.94 to 12.11
      * - ``gain_step_2_mc``
        - dB
        - 11.93 to 12.08
        - 11.96 to 12.07
      * - ``attenuation_5mhz``
        - dB
        - 24.92 (18.90 to 30.20)
        - 25.31 (19.28 to 30.61)
      * - ``noise``
        - uV
        - 20.41 (19.97 to 20.44)
        - 20.53 (20.06 to 20.58)
      * - ``cal_time``
        - us
        - 18.30 (18.30 to 18.30)
        - 18.30 (18.30 to 18.30)
      * - ``power``
        - mW
        - 3.318
        - 3.318
      * - ``drift_cold``
        - uV
        - -128.9 to 416.0
        - -279.9 to 394.1
      * - ``drift_hot``
        - uV
        - -347.7 to 434.3
        - -442.2 to 419.7
      * - ``pm_opamp1``
        - deg
        - 92.96 (89.08 to 96.90)
        - 91.45 (87.64 to 95.41)
      * - ``pm_opamp2``
        - deg
        - 88.21 (82.77 to 93.40)
        - 86.89 (81.51 to 92.11)
      * - ``pm_cmfb1``
        - deg
        - 65.36 (62.85 to 66.85)
        - 65.28 (62.76 to 66.79)
      * - ``pm_cmfb2``
        - deg
        - 64.34 (61.60 to 67.05)
        - 64.25 (61.51 to 66.98)
      * - ``pm_a1_cm``
        - deg
        - 90.38 (89.75 to 94.05)
        - 89.85 (89.22 to 93.68)
      * - ``startup_power_on``
        - us
        - 0.9773 (0.8225 to 1.170)
        - 0.9782 (0.8209 to 1.172)
      * - ``startup_enable``
        - us
        - 0.1749 (0.1179 to 0.3221)
        - 0.195 (0.136 to 0.3628)
      * - ``model_gain``
        - dB
        - 0.0015 (0.0015 to 0.004368)
        - 0.001448 (0.001448 to 0.003704)
      * - ``logic_bench``
        - 
        - 0
        - 0
      * - ``logic_reset``
        - 
        - 0
        - 0
      * - ``flow_slack_slow``
        - ns
        - 0.3662
        - 0.3662
      * - ``flow_slack_fast``
        - ns
        - 0.0981
        - 0.0981
      * - ``flow_violations``
        - 
        - 0
        - 0
      * - ``cancel_offset_ss_full``
        - uV
        - 217.4
        - 130.5
      * - ``output_step_blocker``
        - mV
        - 1.011 (1.011 to 2.119)
        - 1.110 (1.110 to 2.062)
      * - ``output_step_gain18``
        - mV
        - 0.7549 (0.5362 to 1.020)
        - 0.8102 (0.5653 to 1.136)
      * - ``dc_sign``
        - 
        - 31.02 (30.23 to 31.02)
        - 31.02 (30.43 to 31.02)
      * - ``bias_gm_rb``
        - 
        - 1.300 (1.266 to 1.300)
        - 1.300 (1.276 to 1.300)
      * - ``gain_max_sigma_mc``
        - dB
        - 0.105
        - 0.08299
      * - ``dac_mid_step``
        - units
        - 1.692 to 2.418
        - 1.824 to 2.335
      * - ``comparator_decisions``
        - 
        - 0 (0 to 0)
        - 0 (0 to 0)
      * - ``switch_dead_time_rise``
        - ns
        - 212.2 (204.7 to 217.9)
        - 224.0 (224.0 to 303.1)
      * - ``switch_dead_time_fall``
        - ns
        - 26.85 (25.83 to 486.0)
        - 32.67 (31.10 to 564.4)
      * - ``cosim_search``
        - 
        - 0
        - 0
      * - ``cosim_gain_select``
        - 
        - 0
        - 0
      * - ``startup_floor_power_on``
        - uA
        - 9.535 (7.029 to 12.43)
        - 9.535 (7.028 to 12.43)
      * - ``startup_floor_enable``
        - uA
        - 9.535 (7.029 to 12.43)
        - 9.535 (7.028 to 12.43)
      * - ``startup_enable_search``
        - us
        - 0.1749 (0.1179 to 0.3221)
        - 0.195 (0.136 to 0.3628)
      * - ``opamp_gbw``
        - MHz
        - 100.7 (83.86 to 115.6)
        - 100.7 (84.10 to 115.5)
      * - ``noise_rpoly``
        - 
        - 1 (1 to 1)
        - 1 (1 to 1)
      * - ``opamp1_crossover``
        - 
        - 40.34 (34.75 to 43.23)
        - 39.23 (33.75 to 42.25)
      * - ``opamp2_crossover``
        - 
        - 50.39 (43.92 to 53.31)
        - 49.23 (42.82 to 52.38)
      * - ``model_step_1``
        - dB
        - 12.00 (11.88 to 12.02)
        - 12.00 (11.90 to 12.01)
      * - ``model_sweep_offsets``
        - 
        - 45.00 (45.00 to 45.00)
        - 45.00 (45.00 to 45.00)
      * - ``model_sweep_failures``
        - 
        - 0 (0 to 0)
        - 0 (0 to 0)
      * - ``model_sweep_residual``
        - uV
        - 270.4 (219.6 to 317.2)
        - 270.4 (218.8 to 317.6)

   Most rows move by a few tenths of a percent. The zero-input step at the
   gain changes and its mismatch spread grew by about a fifth at ss_cold
   (see "Slow level detectors in the drawn drive"), and the mismatch rows
   that fingers and resistor segments drawing their own mismatch reshape
   (residual, drift, DAC step) moved within their limits. The spread of the
   30 dB gain fell from 0.105 to 0.083 dB.

KLU in every transient deck
   The decks that solve the channel's frames, the blocker twins, the ac,
   stability, model, drift and pair decks already used KLU. Of the rest, the
   ``startup``, ``cosim`` and ``biquad`` decks give the default solver's
   figures to every printed digit with KLU and now use it (57.8 against 51.3
   s, 3.3 against 3.2 s and 7.7 against 8.1 s for ``signoff sim`` at tt,
   set-up included). The ``comparator`` deck moved in the fourth digit
   (delay 33.458 against 33.499 ns, kick 30.097 against 30.075 mV), so it
   keeps the default solver, and so does ``noise``. With KLU already on the
   long decks the 1.3 to 1.6 times that the plan expected from it had been
   taken before these leaves came in.

Channel run time with ten extractions
   The same channel deck at tt, run by ngspice side by side with five and
   with ten leaves extracted, took 168 and 181 s of CPU (``signoff sim
   signoff/lofcal_baseband.toml channel --corner tt --samples 0``), 7.5 %
   more for 6382 equations against 5915. The transient takes 6598 accepted
   steps of the 8072 tried, about 70 a microsecond where the channel rests,
   up to 200 a microsecond during the search and 170 to 330 where a gain
   change completes, and spends two thirds of its time loading devices. A
   gain test step 3 us earlier in the ``channel`` and ``iq`` runs would
   have saved 3 % of them, but 38 to 40 us is still inside the last change's
   settling: the DC gain then read 30.942 against 31.019, so the runs keep
   their length.

CI time with ten extractions
   Two clean clones, one of the last landing's commit and one of this
   design, each ran ``.ci/run`` with an empty HOME on this machine within the
   same hour, one after the other and alone. Both ended with every
   configuration in SIGNOFF PASS but lofcal_crossings, OPEN on its recorded
   row. Run times are each run folder's first to last file, summed by
   configuration.

   .. list-table::
      :header-rows: 1

      * - Configuration
        - Five leaves extracted, s
        - Ten leaves extracted, s
      * - lofcal_baseband
        - 7755
        - 8603
      * - lofcal_iq
        - 3594
        - 3898
      * - lofcal_crossings
        - 268
        - 320
      * - a1_core, opamp_fd, trim_dac, comparator
        - 41
        - 66
      * - lofcal_bias, a1_load, a1_switch_drive, rc_pole, tow_thomas_rc
        -
        - 93
      * - All
        - 11659
        - 12978
      * - ``.ci/run``, wall
        - 1059 (17 min 39 s)
        - 1178 (19 min 38 s)

   The ten extractions cost 11 % in both. The ``channel`` bench grew from
   4419 to 4851 s, and the faults of lofcal_baseband took 168 s after its
   rows, the last 53 s with the third corner of ``fault_ramp_lost`` alone.
   The last landing's commit took 1693 to 1828 s on this machine in its own
   session, so the machine now runs 1.6 to 1.7 times faster. On a machine as
   slow as that one, this design would take about 32 minutes. The fingers
   and dummies of the first five leaves (the A1 core's 468 transistors, the
   DAC's ring of dummies) are what is left to trim if that happens.

   The landing commit differs from the one timed above only in layout
   scripts that now share their resistor, capacitor and pad-join helpers
   (every GDS the same shape for shape) and in one R_B string that the
   ``bias`` and ``startup`` benches share, and every figure of its run is the
   same. Its clean-clone ``.ci/run``, later the same evening, took 1358 s
   (22 min 38 s), with run times of 10125 s for lofcal_baseband, 4184 s for
   lofcal_iq, 301 s for lofcal_crossings, 35 s for a1_switch_drive, 21 s for
   comparator, 13 s for tow_thomas_rc, 11 s for a1_core, 8 s for trim_dac,
   7 s each for a1_load and rc_pole, and 5 s each for opamp_fd and
   lofcal_bias, 14724 s in all. The same work thus took 15 % longer an hour
   later on the same machine.

CI time on a slower machine
---------------------------

Every channel bench drives vcm through 100 Ohm, and that costs no run time:
the ``channel`` bench at tt took 255 s that way and 260 s with an ideal vcm,
the two run side by side on this machine. The same bench took 181 s in the
last landing's session, so this machine runs it about 1.4 times slower. The
clean-clone ``.ci/run`` of the commit that put the resistor in, alone on the
machine with an empty HOME, took 2618 s (43 min 38 s), over the 30 minutes
that CI must keep on 8 cores. Its run times (each run folder's first to last
file, summed by configuration) were 19804 s for lofcal_baseband, 7380 s for
lofcal_iq, 558 s for lofcal_crossings, 63 s for a1_switch_drive, 34 s for
comparator, 20 s for a1_core, 17 s for tow_thomas_rc, 14 s for trim_dac, 11 s
each for a1_load and rc_pole, 8 s for opamp_fd and 6 s for lofcal_bias,
27927 s in all. That is 1.9 times the last landing's 14724 s, more than the
lone bench's 1.4, and where the rest goes under the full load has not been
traced.

Open points
-----------

The channel benches start with en low, every block powered down, and their
operating point at t = 0 converges only through ngspice's transient fallback,
which signoff notes for the ``channel`` bench. The run goes on from there
through the bias start-up at en, which the ``startup`` bench also covers, but
the powered-down nodes have no defined level yet.

Op-amp 2's CMFB does not hold the output common mode once the output swings
past about 0.8 V peak differential (section "Large-signal figures"): it falls
to 0.38 V at ff_hot and rises to 0.81 V at ss_cold, where the CMFB sense
device's tail has 88 mV left. The loop has not been traced further.

The switch drive's level detectors are ratioed inverters with a weak pMOS,
and their outputs slow by about 6 ns for each fF of wiring at ss_cold. The
drawn drive keeps some 11 fF on each, which holds the rising dead time at
303 ns there against 212 ns on the schematic and makes the zero-input step
at the gain changes the largest at ss_cold (3.27 mV). A stronger detector
pMOS would cut the sensitivity but moves the detector's level, and that has
not been tried.

CI took 19 min 38 s to 22 min 38 s with every leaf extracted on the machine
of the landing that drew them, and 43 min 38 s on a slower one, over the
30 minutes that CI must keep on 8 cores (sections "CI time with ten
extractions" and "CI time on a slower machine"). The fingers and dummies of
the first five leaves (the A1 core's 468 transistors, the DAC's ring of
dummies) are what is left to trim.

The own-well islands of pairs 3 and 1 have no dummy devices at their ends,
while pair 12's rows, the tails and the resistor array do. The plan asks for
none there, and the core's gain steps hold on the extracted netlist, but the
islands' outer units see different neighbours from their inner ones.

Verilator acts only on an edge of en, so with en low from t = 0 the logic's
outputs read 0 rather than their reset values until the first clock edge,
0.5 us later. The bias is off then, so nothing in the channel moves, but the
Icarus reset test still has to pin down the outputs from time 0.

Crossed corners
---------------

``make crossings`` runs each block's shortest bench once at the four
crossings that the specification's ranges allow (``benches/crossings.sh``
with ``benches/crossings.toml``). The run below has every one of the ten
leaves extracted, from the design as committed here, and its channel benches
drive vcm through 100 Ohm.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot_1v62_rclow
     - ff_cold_1v98_rchigh
     - ff_hot_1v62_rclow
     - ss_cold_1v98_rclow
   * - gm*R_B (bias)
     - 1.249
     - 1.372 (over 1.365)
     - 1.257
     - 1.315
   * - Gain steps, dB (ac)
     - 11.84, 11.91
     - 12.22, 12.11
     - 11.91, 11.96
     - 12.02, 12.01
   * - Core's Gm steps, dB (a1)
     - 11.84, 11.91
     - 12.21, 12.10
     - 11.91, 11.96
     - 12.02, 12.01
   * - Attenuation at 5 MHz, dB (ac)
     - 19.0
     - 30.8
     - 19.3
     - 17.4
   * - Channel -3 dB, MHz (ac)
     - 2.49
     - 1.58
     - 2.46
     - 2.64
   * - Phase margin op-amp 1 / 2, deg (stability)
     - 85.6 / 79.3
     - 97.8 / 94.5
     - 87.1 / 80.8
     - 89.2 / 83.3
   * - Crossover over f_rc, op-amp 1 / 2 (stability)
     - 32.6 / 41.4
     - 47.2 / 59.0
     - 32.1 / 40.6
     - 38.3 / 48.4
   * - CMFB and A1 CM margins, deg (stability)
     - 57.4, 55.6, 89.0
     - 71.1, 71.1, 90.6
     - 61.7, 60.6, 93.6
     - 60.7, 58.4, 87.2
   * - Op-amp GBW, MHz (opamp)
     - 111
     - 95
     - 109
     - 135
   * - Start-up after ramp / enable, us (startup)
     - 1.07 / 0.31
     - 0.90 / 0.08
     - 0.94 / 0.22
     - 0.96 / 0.16
   * - Comparator wrong decisions (comparator)
     - 0
     - 0
     - 0
     - 0
   * - DAC step at codes 63 to 64, units (dac)
     - 2.01
     - 2.00
     - 2.00
     - 2.00
   * - Switch dead time, ns (switch_drive)
     - 25.5
     - 60.0
     - 84.5
     - 23.6
   * - Biquad f0 MHz, Q (biquad)
     - 2.30, 1.14
     - 1.49, 1.06
     - 2.28, 1.15
     - 2.51, 1.08

The dead-time row is the falling select's dead time of the extracted drive.
At the same crossings the shunt is 90 % on 0.65 to 1.24 us after its select
falls, and the series switch 90 % on 1.07 to 1.94 us after it rises, the
longest at ff_cold_1v98_rchigh, where R_on and the ramp capacitor are both
high.

Before the cascode, the same run gave gm*R_B of 1.39 to 1.69 and
gain_step_1 of 12.54 dB at ff_cold_1v98_rchigh, a miss of the 12.5 dB limit
(see "gm*R_B following the supply" above). The crossover rows then held the
absolute crossover and missed at ss_cold_1v98_rclow (see "Crossover window
moved by the corners"). Both were mended at the cause. The only row still
missed is gm*R_B at ff_cold_1v98_rchigh, 1.372 against at most 1.365 (1.377
before the bias grew fourfold), which stays in ``signoff/pending`` with its
four attempts.

The attenuation at ss_cold_1v98_rclow is 17.4 dB, above the 15 dB limit but
below the 18 dB that the plan expected everywhere. Cold poly resistors read
lower, and with resistors and capacitors both at their low corner the RC
product is the smallest of any case, so the -3 dB point moves to 2.64 MHz.
Nothing in the channel tunes the filter, so the attenuation follows the RC
spread.

``signoff/lofcal_crossings.toml`` keeps ff_cold_1v98_rchigh and
ss_cold_1v98_rclow as rows (gm*R_B, both gain steps, attenuation, the
op-amp margins and crossovers), and CI runs it.

Figures away from the expected
------------------------------

With hard switching and the extracted core the output step at the gain
changes was 0.36 to 0.52 mV over the corners and 0.42 to 0.46 mV in the
mismatch run, where the schematic gave under 0.001 mV at zero input
(``channel`` bench). With the soft drive it is 0.81 to 2.68 mV over the
corners and 1.13 to 3.76 mV in the mismatch run, where a few percent more
than before was expected. The pair's gate now floats for some 300 ns between
the shunt's opening and the series switch's turn-on, and what the drawn
wiring couples into it unequally in that time stays at the output until the
series switch conducts (section "Gain changes with a blocker"). The worst is
still a third of the 10 mV limit. With 18 dB requested from enable the step
is 0.54 to 1.02 mV, against 0.065 to 0.068 mV before, for the same reason.

A change from 18 to 30 dB has its series switch 90 % on 1.18 to 1.63 us
after the select rises, rather than the 1 us planned, because R_on's last
tenth of the swing is an exponential tail. The switch conducts well before
that: at tt the series gate passes vcm + 0.55 V 0.33 us after the edge
(``switch_drive`` bench at tt, schematic), and the model's Gm ramp ends
380 ns after the edge.

The mismatch spread of the first gain step widened from 11.98 to 12.21 dB in
the first build (schematic) to 11.69 to 12.15 dB with the extracted core, the
resistor segments and the cascoded bias (``gain_step_1_mc``). In the
extraction every finger and every resistor segment draws its own mismatch,
but the widening has not been broken down between the three changes. The
lowest sample keeps 0.19 dB to the limit.

Magic extracts every finger of the core as a device of its own, 468
transistors where the schematic has 91, so one channel run at tt took
3 min 14 s against about 1 min 10 s on the schematic. With the model, logic
and flow benches and three more faults, ``.ci/run`` on a clean clone took
39 min 39 s, and a lone channel run 4 min 28 s on the same machine later, so
the machine had also slowed. The channel benches' transient now caps its
internal step at 20 ns rather than at the 5 ns print step, because the output
is filtered near 2 MHz. At tt, ss_cold and ff_hot every channel figure agrees
with the 5 ns runs exactly or within 0.4 % (the output step), and a channel
run at tt takes 1 min 36 s. ``.ci/run`` on a clean clone then took 20 min 5 s. The model bench runs its block simulations and the
transistor channel as two decks with one A1 core each, because ngspice's
set-up time grew from 12 s for one extracted core to 150 s for three in one
deck.

Input-referred noise at tt is 20.4 uVrms (``noise`` bench, extracted core),
slightly above the 17 uVrms of the plan's budget and well inside the 30 uVrms
limit. The total has not been broken down by device yet, so which share
exceeds its budget is still open.

The biquad's Q is 1.09 rather than 1.0 and its f0 about 4 % low, because
op-amp 1's loop gain at f0 is finite (its loop crosses near 85 MHz with A1's
capacitance on the summing nodes). The channel's -3 dB point is 1.98 MHz and
its attenuation at 5 MHz 25.0 dB at tt (``ac`` bench, extracted core).

The flow's worst slack is 0.31 ns at the slow corner and 0.10 ns at the fast
one (``flow`` bench), where hundreds of nanoseconds were expected. Both come
from the removal check of rst_n into the other flops' asynchronous resets,
which is a hold-type check and so has a slack of a gate delay or two whatever
the period. The flow repairs hold to its 0.1 ns margin. The setup paths inside
the clock keep about 97 ns, because the constraints give the analog side
400 ns of each 500 ns half period on every port, and the 10 ns bound on the
asynchronous inputs en and gain keeps 8.8 ns.

With all five leaves drawn, the worst sample of the first gain step's
mismatch run is 11.69 dB, 0.31 dB from 12 dB, as it was with the core alone
extracted. At the crossing ff_cold_1v98_rchigh op-amp 2's loop crossed at
61.1 times f_rc, where the schematic gave 58.2, because the Miller capacitors
were resized for the drawn parasitics (``signoff/lofcal_crossings.toml``);
that is inside the window of 25 to 66. With the wider filter resistors it
crosses at 60.3.

The model bench places the channel's -3 dB point about 0.4 % below the
transistors' and its attenuation at 5 MHz 0.4 dB above them at every corner,
while the gains agree within 0.004 dB. The model takes the front end as one
pole fitted at its -3 dB point and the biquad as an ideal second-order section
fitted at DC and f0, so the difference lies in the response away from those
points. It has not been traced further.

The pair's gain imbalance came out at 0.027, 0.050 and 0.064 dB at worst at
30, 18 and 6 dB, where about 0.1 and 0.15 dB were expected (``iq_ac``
mismatch run). The single channel's steps spread with sigma = 0.13 and
0.07 dB, but most of that spread comes from the bias, which the pair shares,
so only each channel's own pairs, degeneration and filter resistors remain
between I and Q. Before the filter resistors were widened, the phase
imbalance read -0.51 to 0.58 degree (sigma 0.30 degree), inside the 1 degree
row rather than at its edge, and the stretch bandwidth row missed with -0.62
to 0.71 % (``signoff sim signoff/lofcal_iq.toml iq_ac --samples 20``, old
resistors, extracted leaves).

The bias start-up after enable now takes 0.16 us at tt and 0.18 us at worst
(``startup`` bench), against 0.11 and 0.12 us before. The likely cause is
the Q channel's current outputs of lofcal_bias, which hang three more nMOS
gates on gn and one more pMOS gate on vbp that the core must charge at
start-up, also in the single channel, where those outputs stay open. We have
not run the bias without them to confirm it. The row
``startup_enable_search`` holds the time to 2.5 us.


The new leaves came out larger or smaller than planned. lofcal_bias is
13,464 um2 against about 0.01 mm2: its 32 um finger rows sit in three
islands each, with taps between the wells, and its buses run on both flanks.
rc_pole is 13,488 um2 against 0.011 mm2, because the resistor block sits
beside the capacitor array and adds 41 um of width. tow_thomas_rc is 20,002
um2 against 0.03 mm2: its 16 MIM units take 8,000 um2 and its 14 resistor
segments about 3,400 um2, so the rest is the buses between the columns
rather than the two thirds that the plan allowed. The spread of the 30 dB
gain is 0.083 dB on the drawn bias, below the 0.11 dB expected, because
every extracted finger draws its own mismatch and the sides average over
more devices than the four and sixteen units of the schematic. Its lowest
``gain_step_1_mc`` sample reads 11.94 dB. Start-up after enable takes 0.195
us at tt and 0.36 us at ss_cold (``startup``), against 0.16 and 0.18 us with
the single-width bias and 0.175 and 0.32 us with the wider bias's
schematic, because g1 and gn now carry four times the gate area. The row
``startup_enable_search`` holds it to 2.5 us.
