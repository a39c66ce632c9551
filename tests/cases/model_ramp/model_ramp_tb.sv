`timescale 1ns / 1ps

// Pair 12's Gm ramp in the channel model: its weight and the summing-node
// current around a change of sel12 each way, with 1 mV at the input.

module model_ramp_tb;

  real  inp = 0.5005, inn = 0.4995;
  logic sel12 = 1'b1;
  logic cmp_q;
  real  outp, outn;

  lofcal_channel_model dut (
      .inp(inp), .inn(inn), .vcm(0.5), .en(1'b1), .sel12(sel12), .sel3(1'b1),
      .d(7'd64), .cal(1'b0), .cmp_clk(1'b0), .cmp_q(cmp_q), .outp(outp), .outn(outn)
  );

  task automatic show(input string name);
    $display("%s %0.6f %0.9e", name, dut.weight12, dut.i_sum);
  endtask

  initial begin
    #10001;
    show("before_off");
    sel12 = 1'b0;
    #(dut.GM_OFF_DELAY_NS - 10.0);
    show("off_delay");
    #(10.0 + dut.GM_OFF_RAMP_NS / 2.0);
    show("off_half");
    #(dut.GM_OFF_RAMP_NS / 2.0 + 10.0);
    show("off_done");
    #10000;
    sel12 = 1'b1;
    #(dut.GM_ON_DELAY_NS - 10.0);
    show("on_delay");
    #(10.0 + dut.GM_ON_RAMP_NS / 2.0);
    show("on_half");
    #(dut.GM_ON_RAMP_NS / 2.0 + 10.0);
    show("on_done");
    $finish;
  end

endmodule
