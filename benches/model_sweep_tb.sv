`timescale 1ns / 1ps

// Calibration through the channel model: one model and one lofcal_ctrl for
// each offset, swept across the DAC's range and a quarter of it past each end.

module model_sweep_tb;

  `include "model_params.svh"

  localparam int COUNT = 45;
  localparam real RANGE = 127.0 * I_UNIT;
  localparam real GM = GM12 + GM3 + GM1;
  localparam real EN_RISE_NS = 2200.0;
  localparam real STOP_NS = 40000.0;

  logic clk = 1'b0;
  logic en = 1'b0;

  // 1 MHz, first rising edge at 0.5 us
  initial begin
    #500;
    forever begin
      clk = 1'b1;
      #500;
      clk = 1'b0;
      #500;
    end
  end

  initial begin
    #(EN_RISE_NS) en = 1'b1;
  end

  for (genvar k = 0; k < COUNT; k++) begin : channel
    // offset current of the whole channel, shared by the pairs as their Gm
    localparam real OFFSET = RANGE * (-1.25 + 2.5 * k / (COUNT - 1));

    logic [6:0] d;
    logic       cal, cmp_clk, cmp_q, sel12, sel3, done;
    real        outp, outn;
    realtime    done_at = -1.0;

    lofcal_channel_model #(
        .STEP_NS(STEP_NS), .F_POLE(F_POLE), .GM12(GM12), .GM3(GM3), .GM1(GM1),
        .IOS12(OFFSET * GM12 / GM), .IOS3(OFFSET * GM3 / GM), .IOS1(OFFSET * GM1 / GM),
        .RT(RT), .F0(F0), .Q(Q), .I_UNIT(I_UNIT), .CMP_OFFSET(CMP_OFFSET)
    ) model (
        .inp(0.5), .inn(0.5), .vcm(0.5), .en(en), .sel12(sel12), .sel3(sel3),
        .d(d), .cal(cal), .cmp_clk(cmp_clk), .cmp_q(cmp_q), .outp(outp), .outn(outn)
    );

    lofcal_ctrl ctrl (
        .clk(clk), .en(en), .gain(2'd0), .cmp_q(cmp_q), .d(d), .cal(cal),
        .cmp_clk(cmp_clk), .sel12(sel12), .sel3(sel3), .done(done)
    );

    always @(posedge done) if (done_at < 0) done_at = $realtime;

    // index, offset (A), end code, done time after en (ns, -1 if never),
    // output (V), and cal and the gain selects at the end
    initial begin
      #(STOP_NS - 1.0);
      $display("sweep %0d %.9e %0d %.1f %.9e %b %b %b", k, OFFSET, d,
               done_at < 0 ? -1.0 : done_at - EN_RISE_NS, outp - outn, cal, sel12, sel3);
    end
  end

  initial begin
    #(STOP_NS);
    $display("end");
    $finish;
  end

endmodule
