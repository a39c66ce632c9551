`timescale 1ns / 1ps

// Real-number model of one lofcal_baseband channel, for system simulations.
// The differential input passes the RC pole into A1, whose three pairs add
// their transconductances by sel12 and sel3 and keep their offset currents at
// every gain. The DAC's units join A1's current at the summing nodes of the
// Tow-Thomas biquad, and the comparator latches the sign of the output, less
// its offset, on each rising edge of cmp_clk. We step every state on a fixed
// grid by the trapezoidal rule. A pair leaves or joins the signal over a ramp
// of its Gm that starts some hundreds of ns after its select moves, as the
// soft switch drive does. Common modes are not modelled (outp and outn sit
// symmetrically about vcm), nor is clipping of the op-amps.

module lofcal_channel_model #(
    parameter real STEP_NS    = 2.0,      // time grid, ns
    parameter real F_POLE     = 1.92e6,   // RC pole with the 200 Ohm source, Hz
    parameter real GM12       = 1.2e-3,   // pair 12, S
    parameter real GM3        = 0.3e-3,   // pair 3, S
    parameter real GM1        = 0.1e-3,   // pair 1, S
    parameter real IOS12      = 0.0,      // offset currents, A, as I_n - I_p
    parameter real IOS3       = 0.0,
    parameter real IOS1       = 0.0,
    parameter real RT         = 19.8e3,   // biquad DC transresistance (R_FB), Ohm
    parameter real F0         = 1.92e6,   // biquad natural frequency, Hz
    parameter real Q          = 1.0,      // biquad quality factor
    parameter real I_UNIT     = 0.43e-6,  // DAC unit, A
    parameter real CMP_OFFSET = 0.0,      // comparator offset at its input, V
    // Gm ramps of pairs 12 and 3 after their select moves, from the switch
    // drive's series ramp through the switch threshold at tt
    parameter real GM_OFF_DELAY_NS = 430.0,
    parameter real GM_OFF_RAMP_NS  = 220.0,
    parameter real GM_ON_DELAY_NS  = 290.0,
    parameter real GM_ON_RAMP_NS   = 90.0
) (
    input  real        inp,
    input  real        inn,
    input  real        vcm,
    input  logic       en,
    input  logic       sel12,
    input  logic       sel3,
    input  logic [6:0] d,
    input  logic       cal,
    input  logic       cmp_clk,
    output logic       cmp_q,
    output real        outp,
    output real        outn
);

  localparam real PI = 3.14159265358979;
  localparam real H = STEP_NS * 1e-9;

  // Biquad components
  // Only the products matter, so both capacitors take their design value
  // and R2 and R_Q follow from the measured f0 and Q.
  localparam real C1 = 4.2e-12;
  localparam real C2 = 4.2e-12;
  localparam real R_FB = RT;
  localparam real W0 = 2.0 * PI * F0;
  localparam real R2 = 1.0 / (W0 * W0 * R_FB * C1 * C2);
  localparam real R_Q = Q * $sqrt(R_FB * R2 * C2 / C1);

  // Trapezoidal step of the pole, vp' = w_p (vin - vp)
  localparam real A_POLE = PI * F_POLE * H;

  // Trapezoidal step of the biquad, (I - hA/2) x' = (I + hA/2) x + h b (i + i')/2,
  // with x = (v1, vout):
  //   C1 dv1/dt   = -i - v1/R_Q + vout/R_FB
  //   C2 dvout/dt = -v1/R2
  localparam real M11 = 1.0 + H / (2.0 * R_Q * C1);
  localparam real M12 = -H / (2.0 * R_FB * C1);
  localparam real M21 = H / (2.0 * R2 * C2);
  localparam real DET = M11 - M12 * M21;

  real vin, vin_last;
  real weight12, weight3;
  real since12, since3;
  logic last12, last3;
  bit started;
  real vp;
  real i_sum, i_last;
  real v1, vout;

  // A1 and DAC currents into the summing nodes, as I_n - I_p
  function automatic real summing_current(real vpole);
    real gm, i_a1, i_dac;
    gm    = weight12 * GM12 + weight3 * GM3 + GM1;
    i_a1  = gm * vpole + IOS12 + IOS3 + IOS1;
    // code 127 sinks 127 units from the I_n node and none from I_p; the
    // rounding unit sinks one from I_p while cal is high
    i_dac = -(2.0 * real'(d) - 127.0) * I_UNIT + (cal === 1'b1 ? I_UNIT : 0.0);
    return en === 1'b1 ? i_a1 + i_dac : 0.0;
  endfunction

  // Weight of a switched pair's Gm: after a delay from its select's last
  // change it moves toward the select at a fixed rate, so a change that comes
  // in the middle of a ramp carries on from where the ramp had got to.
  function automatic real ramped(real weight, logic target, real since_ns);
    real delay_ns, ramp_ns;
    delay_ns = target === 1'b1 ? GM_ON_DELAY_NS : GM_OFF_DELAY_NS;
    ramp_ns  = target === 1'b1 ? GM_ON_RAMP_NS : GM_OFF_RAMP_NS;
    if (since_ns < delay_ns) return weight;
    if (target === 1'b1) return weight + STEP_NS / ramp_ns < 1.0 ? weight + STEP_NS / ramp_ns : 1.0;
    return weight - STEP_NS / ramp_ns > 0.0 ? weight - STEP_NS / ramp_ns : 0.0;
  endfunction

  initial begin
    started  = 1'b0;
    weight12 = 0.0;
    weight3  = 0.0;
    since12  = 0.0;
    since3   = 0.0;
    vin_last = 0.0;
    vp       = 0.0;
    i_last   = 0.0;
    v1       = 0.0;
    vout     = 0.0;
    cmp_q    = 1'b0;
  end

  always #(STEP_NS) begin
    real rhs1, rhs2;

    // switched pairs: a select that is there from the start needs no ramp
    if (!started) begin
      weight12 = sel12 === 1'b1 ? 1.0 : 0.0;
      weight3  = sel3 === 1'b1 ? 1.0 : 0.0;
      last12   = sel12;
      last3    = sel3;
      started  = 1'b1;
    end
    since12  = sel12 === last12 ? since12 + STEP_NS : 0.0;
    since3   = sel3 === last3 ? since3 + STEP_NS : 0.0;
    last12   = sel12;
    last3    = sel3;
    weight12 = ramped(weight12, sel12, since12);
    weight3  = ramped(weight3, sel3, since3);

    // RC pole
    vin = inp - inn;
    vp  = (vp * (1.0 - A_POLE) + A_POLE * (vin + vin_last)) / (1.0 + A_POLE);

    // biquad
    i_sum = summing_current(vp);
    rhs1  = v1 + H / 2.0 * ((-v1 / R_Q + vout / R_FB) / C1 - (i_sum + i_last) / C1);
    rhs2  = vout - H / 2.0 * v1 / (R2 * C2);
    v1    = (rhs1 - M12 * rhs2) / DET;
    vout  = (M11 * rhs2 - M21 * rhs1) / DET;

    vin_last = vin;
    i_last   = i_sum;
  end

  assign outp = vcm + vout / 2.0;
  assign outn = vcm - vout / 2.0;

  // Comparator: the SR latch holds the last decision
  always @(posedge cmp_clk) cmp_q <= vout - CMP_OFFSET > 0.0;

endmodule
