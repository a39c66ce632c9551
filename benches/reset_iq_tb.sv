`timescale 1ns / 1ps

// Outputs of lofcal_iq_ctrl that stay unknown with en low and the other inputs unknown.

module reset_iq_tb;

  localparam int CODE_BITS = 14;

  `include "reset_checks.svh"

  logic cmp_q_i = 1'bx;
  logic cmp_q_q = 1'bx;
  logic [6:0] d_i, d_q;

  lofcal_iq_ctrl dut (
      .clk(clk), .en(en), .gain(gain), .cmp_q_i(cmp_q_i), .cmp_q_q(cmp_q_q), .d_i(d_i), .d_q(d_q), .cal(cal),
      .cmp_clk(cmp_clk), .sel12(sel12), .sel3(sel3), .done(done)
  );

  assign outputs = {d_i, d_q, cal, cmp_clk, sel12, sel3, done};

  function automatic string code_bit_name(input int index);
    if (index < 7) return $sformatf("d_q[%0d]", index);
    return $sformatf("d_i[%0d]", index - 7);
  endfunction

  initial begin
    run_samples;
    $finish;
  end

endmodule
