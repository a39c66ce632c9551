`timescale 1ns / 1ps

// Outputs of lofcal_ctrl that stay unknown with en low and the other inputs unknown.

module reset_tb;

  localparam int CODE_BITS = 7;

  `include "reset_checks.svh"

  logic cmp_q = 1'bx;
  logic [6:0] d;

  lofcal_ctrl dut (
      .clk(clk), .en(en), .gain(gain), .cmp_q(cmp_q), .d(d), .cal(cal), .cmp_clk(cmp_clk), .sel12(sel12),
      .sel3(sel3), .done(done)
  );

  assign outputs = {d, cal, cmp_clk, sel12, sel3, done};

  function automatic string code_bit_name(input int index);
    return $sformatf("d[%0d]", index);
  endfunction

  initial begin
    run_samples;
    $finish;
  end

endmodule
