`timescale 1ns / 1ps

// Real-number model of the lofcal_iq pair: two lofcal_channel_model instances
// on one time grid, sharing en, the gain selects, cal, cmp_clk and vcm as the
// pair shares its bias and controller. Every channel parameter is given for I
// and for Q, so a measured I/Q imbalance is set as a difference between the
// two. The defaults are the single model's, which makes I and Q identical.

module lofcal_iq_model #(
    parameter real STEP_NS      = 2.0,      // time grid of both channels, ns

    // I channel
    parameter real F_POLE_I     = 1.92e6,   // RC pole with the 200 Ohm source, Hz
    parameter real GM12_I       = 1.2e-3,   // pair 12, S
    parameter real GM3_I        = 0.3e-3,   // pair 3, S
    parameter real GM1_I        = 0.1e-3,   // pair 1, S
    parameter real IOS12_I      = 0.0,      // offset currents, A, as I_n - I_p
    parameter real IOS3_I       = 0.0,
    parameter real IOS1_I       = 0.0,
    parameter real RT_I         = 19.8e3,   // biquad DC transresistance, Ohm
    parameter real F0_I         = 1.92e6,   // biquad natural frequency, Hz
    parameter real Q_I          = 1.0,      // biquad quality factor
    parameter real I_UNIT_I     = 0.43e-6,  // DAC unit, A
    parameter real CMP_OFFSET_I = 0.0,      // comparator offset, V

    // Q channel
    parameter real F_POLE_Q     = 1.92e6,
    parameter real GM12_Q       = 1.2e-3,
    parameter real GM3_Q        = 0.3e-3,
    parameter real GM1_Q        = 0.1e-3,
    parameter real IOS12_Q      = 0.0,
    parameter real IOS3_Q       = 0.0,
    parameter real IOS1_Q       = 0.0,
    parameter real RT_Q         = 19.8e3,
    parameter real F0_Q         = 1.92e6,
    parameter real Q_Q          = 1.0,
    parameter real I_UNIT_Q     = 0.43e-6,
    parameter real CMP_OFFSET_Q = 0.0
) (
    // shared
    input  real        vcm,
    input  logic       en,
    input  logic       sel12,
    input  logic       sel3,
    input  logic       cal,
    input  logic       cmp_clk,

    // I channel
    input  real        inp_i,
    input  real        inn_i,
    input  logic [6:0] d_i,
    output logic       cmp_q_i,
    output real        outp_i,
    output real        outn_i,

    // Q channel
    input  real        inp_q,
    input  real        inn_q,
    input  logic [6:0] d_q,
    output logic       cmp_q_q,
    output real        outp_q,
    output real        outn_q
);

  lofcal_channel_model #(
      .STEP_NS(STEP_NS), .F_POLE(F_POLE_I), .GM12(GM12_I), .GM3(GM3_I), .GM1(GM1_I),
      .IOS12(IOS12_I), .IOS3(IOS3_I), .IOS1(IOS1_I), .RT(RT_I), .F0(F0_I), .Q(Q_I),
      .I_UNIT(I_UNIT_I), .CMP_OFFSET(CMP_OFFSET_I)
  ) channel_i (
      .inp(inp_i), .inn(inn_i), .vcm(vcm), .en(en), .sel12(sel12), .sel3(sel3), .d(d_i), .cal(cal),
      .cmp_clk(cmp_clk), .cmp_q(cmp_q_i), .outp(outp_i), .outn(outn_i)
  );

  lofcal_channel_model #(
      .STEP_NS(STEP_NS), .F_POLE(F_POLE_Q), .GM12(GM12_Q), .GM3(GM3_Q), .GM1(GM1_Q),
      .IOS12(IOS12_Q), .IOS3(IOS3_Q), .IOS1(IOS1_Q), .RT(RT_Q), .F0(F0_Q), .Q(Q_Q),
      .I_UNIT(I_UNIT_Q), .CMP_OFFSET(CMP_OFFSET_Q)
  ) channel_q (
      .inp(inp_q), .inn(inn_q), .vcm(vcm), .en(en), .sel12(sel12), .sel3(sel3), .d(d_q), .cal(cal),
      .cmp_clk(cmp_clk), .cmp_q(cmp_q_q), .outp(outp_q), .outn(outn_q)
  );

endmodule
