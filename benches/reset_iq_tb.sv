`timescale 1ns / 1ps

// Outputs of lofcal_iq_ctrl that stay unknown with en low and the other inputs unknown.

module reset_iq_tb;

  localparam int CYCLES = 20;

  logic clk = 1'b0;
  logic en;
  logic [1:0] gain = 2'bxx;
  logic cmp_q_i = 1'bx;
  logic cmp_q_q = 1'bx;

  logic [6:0] d_i, d_q;
  logic cal, cmp_clk, sel12, sel3, done;

  lofcal_iq_ctrl dut (
      .clk(clk), .en(en), .gain(gain), .cmp_q_i(cmp_q_i), .cmp_q_q(cmp_q_q), .d_i(d_i), .d_q(d_q), .cal(cal),
      .cmp_clk(cmp_clk), .sel12(sel12), .sel3(sel3), .done(done)
  );

  // 1 MHz, first rising edge at 500 ns
  initial begin
    #500;
    forever begin
      clk = 1'b1;
      #500;
      clk = 1'b0;
      #500;
    end
  end

  // en is declared without an initialiser, so it starts unknown, and is driven low at 1 ns, once every
  // flop waits on its edges. An initialiser would set it without an event, and the asynchronous reset
  // would not fire before the first clock edge. The count below shows that the fall was seen in time.
  int en_falls = 0;

  initial #1 en = 1'b0;

  always @(negedge en) if ($realtime < 500.0) en_falls++;

  // Unknown output bits, each reported once
  logic [18:0] seen = '0;
  int unknowns = 0;

  function automatic string bit_name(input int index);
    case (index)
      4: return "cal";
      3: return "cmp_clk";
      2: return "sel12";
      1: return "sel3";
      0: return "done";
    endcase
    if (index < 12) return $sformatf("d_q[%0d]", index - 5);
    return $sformatf("d_i[%0d]", index - 12);
  endfunction

  task automatic sample;
    logic [18:0] outputs;
    outputs = {d_i, d_q, cal, cmp_clk, sel12, sel3, done};
    for (int i = 0; i < 19; i++)
      if ((outputs[i] !== 1'b0 && outputs[i] !== 1'b1) && !seen[i]) begin
        seen[i] = 1'b1;
        unknowns++;
        $display("unknown %s %b at %.0f ns", bit_name(i), outputs[i], $realtime);
      end
  endtask

  // 1 ns after en falls, midway to the first edge, then 1 ns after every edge
  initial begin
    #2 sample;
    #248 sample;
    repeat (2 * CYCLES) begin
      @(clk);
      #1 sample;
    end
    $display("en_falls %0d", en_falls);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
