`timescale 1ns / 1ps

// Both channels of lofcal_iq_model under one input, a 1.92 MHz tone with a DC
// step halfway, written as a table for the imbalance figures.

module iq_model_tb;

  parameter real STEP_NS = 2.0;
  parameter bit  SEL12 = 1'b1;
  parameter bit  SEL3 = 1'b1;

  // Q channel, I keeps the defaults
  parameter real F_POLE_Q = 1.92e6;
  parameter real GM12_Q = 1.2e-3;
  parameter real GM3_Q = 0.3e-3;
  parameter real GM1_Q = 0.1e-3;
  parameter real IOS12_Q = 0.0;
  parameter real IOS3_Q = 0.0;
  parameter real IOS1_Q = 0.0;
  parameter real RT_Q = 19.8e3;
  parameter real F0_Q = 1.92e6;
  parameter real Q_Q = 1.0;
  parameter real I_UNIT_Q = 0.43e-6;

  localparam real PI = 3.14159265358979;
  localparam real FREQUENCY = 1.92e6;
  localparam real AMPLITUDE = 1e-3;
  localparam real LEVEL = 1e-3;
  localparam real LEVEL_AT_NS = 30000.0;
  localparam real STOP_NS = 60000.0;

  real  inp = 0.5, inn = 0.5;
  real  outp_i, outn_i, outp_q, outn_q;
  logic cmp_q_i, cmp_q_q;

  lofcal_iq_model #(
      .STEP_NS(STEP_NS), .F_POLE_Q(F_POLE_Q), .GM12_Q(GM12_Q), .GM3_Q(GM3_Q), .GM1_Q(GM1_Q),
      .IOS12_Q(IOS12_Q), .IOS3_Q(IOS3_Q), .IOS1_Q(IOS1_Q), .RT_Q(RT_Q), .F0_Q(F0_Q), .Q_Q(Q_Q),
      .I_UNIT_Q(I_UNIT_Q)
  ) dut (
      .vcm(0.5), .en(1'b1), .sel12(SEL12), .sel3(SEL3), .cal(1'b0), .cmp_clk(1'b0),
      .inp_i(inp), .inn_i(inn), .d_i(7'd64), .cmp_q_i(cmp_q_i), .outp_i(outp_i), .outn_i(outn_i),
      .inp_q(inp), .inn_q(inn), .d_q(7'd64), .cmp_q_q(cmp_q_q), .outp_q(outp_q), .outn_q(outn_q)
  );

  function automatic real level(input real t_ns);
    return t_ns >= LEVEL_AT_NS ? LEVEL : 0.0;
  endfunction

  function automatic real vin(input real t_ns);
    return level(t_ns) + AMPLITUDE * $sin(2.0 * PI * FREQUENCY * t_ns * 1e-9);
  endfunction

  // The input for grid time t is set half a step before t and the outputs are
  // read half a step after it, so each row holds the input and output of the
  // same model update.
  initial begin
    int  file;
    real t;
    file = $fopen("iq_model.dat", "w");
    $fdisplay(file, "time vdc vin out_i out_q");
    #(STEP_NS / 2.0);
    inp = 0.5 + vin(STEP_NS) / 2.0;
    inn = 0.5 - vin(STEP_NS) / 2.0;
    for (int k = 1; k * STEP_NS <= STOP_NS; k++) begin
      #(STEP_NS);
      t = k * STEP_NS;
      $fdisplay(file, "%.9e %.9e %.12e %.12e %.12e", t * 1e-9, level(t), vin(t), outp_i - outn_i,
                outp_q - outn_q);
      inp = 0.5 + vin(t + STEP_NS) / 2.0;
      inn = 0.5 - vin(t + STEP_NS) / 2.0;
    end
    $fclose(file);
    $display("end");
    $finish;
  end

endmodule
