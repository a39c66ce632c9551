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
   feeds, and A1's tails copy that device. gm*R_B is 1.43, 1.51 and 1.53 at
   ss_cold, tt and ff_hot (``bias`` bench).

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
   between the sink drains and the pins where the sense pair looks. The loop
   then shows 88 degrees at 16 MHz at tt.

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
   pin and the passives leaves the CMFB loop closed inside the op-amp. Each
   op-amp therefore has a zero-volt probe between its output drains and its
   pins, at 0 V and 0 AC in normal use; the stability bench raises its AC
   magnitude. The differential loops use the probes in the tow_thomas level.

Stability bench driven by its input
   The first channel-level stability run showed op-amp 2's loop at -0.6 dB at
   DC. The bench frame gives the input source an AC magnitude of 1, which the
   ac and noise benches need, and that signal was superposed on Tian's
   injections. The stability bench now sets it to zero before the first
   injection.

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

Logic
-----

Gain selects late
   The first RTL registered the gain value and then the selects, so sel12 and
   sel3 followed gain by 4.5 us. The selects now load directly once two
   synchronized samples agree, 3.5 us after a change.

vlnggen output name
   With SystemVerilog sources alone, ngspice's vlnggen writes a library with
   no name and exits 0 even on failure, and it takes a top-module option as
   its own. The make rule runs it without that option, checks for the file and
   renames it.

Open points
-----------

The channel benches start with en low, every block powered down, and their
operating point at t = 0 converges only through ngspice's transient fallback,
which signoff notes for the ``channel`` bench. The run goes on from there
through the bias start-up at en, which the ``startup`` bench also covers, but
the powered-down nodes have no defined level yet.

Verilator acts only on an edge of en, so with en low from t = 0 the logic's
outputs read 0 rather than their reset values until the first clock edge,
0.5 us later. The bias is off then, so nothing in the channel moves, but the
Icarus reset test still has to pin down the outputs from time 0.

Figures away from the expected
------------------------------

Input-referred noise at tt is 20.2 uVrms (``noise`` bench), slightly above the
17 uVrms of the plan's budget and well inside the 30 uVrms limit. The total
has not been broken down by device yet, so which share exceeds its budget is
still open.

The biquad's Q is 1.09 rather than 1.0 and its f0 about 4 % low, because
op-amp 1's loop gain at f0 is finite (its loop crosses near 85 MHz with A1's
capacitance on the summing nodes). The channel's -3 dB point is 1.98 MHz and
its attenuation at 5 MHz 24.9 dB at tt (``ac`` bench).
