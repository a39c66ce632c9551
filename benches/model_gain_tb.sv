`timescale 1ns / 1ps

// Gain of the channel model at the three settings, and its response at max
// gain over frequency, with the parameters of model_params.svh.

module model_gain_tb;

  `include "model_params.svh"

  localparam real PI = 3.14159265358979;
  localparam real AMPLITUDE = 1e-3;

  real        inp = 0.5, inn = 0.5;
  logic       sel12 = 1'b1, sel3 = 1'b1;
  logic       cmp_q;
  real        outp, outn;

  lofcal_channel_model #(
      .STEP_NS(STEP_NS), .F_POLE(F_POLE), .GM12(GM12), .GM3(GM3), .GM1(GM1),
      .RT(RT), .F0(F0), .Q(Q), .I_UNIT(I_UNIT)
  ) dut (
      .inp(inp), .inn(inn), .vcm(0.5), .en(1'b1), .sel12(sel12), .sel3(sel3),
      .d(7'd64), .cal(1'b0), .cmp_clk(1'b0), .cmp_q(cmp_q), .outp(outp), .outn(outn)
  );

  task automatic apply(input real vin);
    inp = 0.5 + vin / 2.0;
    inn = 0.5 - vin / 2.0;
  endtask

  // DC gain from a symmetric pair of inputs, so the DAC's own offset drops out
  task automatic dc_gain(output real gain);
    real high;
    apply(AMPLITUDE);
    #20000;
    high = outp - outn;
    apply(-AMPLITUDE);
    #20000;
    gain = (high - (outp - outn)) / (2.0 * AMPLITUDE);
  endtask

  // Amplitude of the output over whole periods of a sine input, by its
  // correlation with sine and cosine. The input is updated half a grid step
  // away from the model's own updates, so no two processes race.
  task automatic sine_gain(input real frequency, output real gain);
    real period_ns, t, settle_ns, span_ns, sum_sin, sum_cos, vout;
    int  steps;
    period_ns = 1e9 / frequency;
    settle_ns = 5000.0 + 3.0 * period_ns;
    span_ns   = period_ns * $ceil(4000.0 / period_ns);
    steps     = $rtoi(span_ns / STEP_NS + 0.5);
    sum_sin   = 0.0;
    sum_cos   = 0.0;
    t         = 0.0;
    while (t < settle_ns) begin
      apply(AMPLITUDE * $sin(2.0 * PI * t / period_ns));
      #(STEP_NS);
      t += STEP_NS;
    end
    for (int k = 0; k < steps; k++) begin
      apply(AMPLITUDE * $sin(2.0 * PI * t / period_ns));
      #(STEP_NS);
      vout = outp - outn;
      sum_sin += vout * $sin(2.0 * PI * (t + STEP_NS) / period_ns);
      sum_cos += vout * $cos(2.0 * PI * (t + STEP_NS) / period_ns);
      t += STEP_NS;
    end
    gain = 2.0 * $sqrt(sum_sin * sum_sin + sum_cos * sum_cos) / steps / AMPLITUDE;
    apply(0.0);
  endtask

  initial begin
    real gain, frequency;

    #(STEP_NS / 2.0);

    // three settings
    dc_gain(gain);
    $display("gain max = %.9e", gain);
    sel12 = 1'b0;
    dc_gain(gain);
    $display("gain mid = %.9e", gain);
    sel3 = 1'b0;
    dc_gain(gain);
    $display("gain min = %.9e", gain);

    // response at max gain, 0.2 to 10 MHz in 40 steps a decade
    sel12 = 1'b1;
    sel3  = 1'b1;
    #20000;
    for (int k = 0; k <= 68; k++) begin
      frequency = 0.2e6 * 10.0 ** (k / 40.0);
      sine_gain(frequency, gain);
      $display("response %.6e %.9e", frequency, gain);
    end
    $display("end");
    $finish;
  end

endmodule
