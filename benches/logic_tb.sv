`timescale 1ns / 1ps

// Known-answer checks of lofcal_ctrl around the channel model at its default parameters.

module logic_tb;

  `include "logic_checks.svh"

  localparam int OFFSETS = 7;
  // codes, then reset and timing, gain selects and the en toggle
  localparam int CHECKS = 2 * ROUNDING_CODES + OFFSETS + 4 + 7 + 2;

  function automatic bit at_reset(input logic [6:0] d, input logic cal, cmp_clk, sel12, sel3, done);
    return d === 7'd64 && cal === 1'b1 && cmp_clk === 1'b0 && sel12 === 1'b1 && sel3 === 1'b1 && done === 1'b0;
  endfunction

  function automatic string outputs(input logic [6:0] d, input logic cal, cmp_clk, sel12, sel3, done);
    return $sformatf("at %.0f ns d %0d, cal %b, cmp_clk %b, sel %b%b, done %b", $realtime, d, cal, cmp_clk,
                     sel12, sel3, done);
  endfunction

  // Offsets in DAC units, clear of the decision thresholds at even units, then two past the ends
  function automatic real offset_units(input int index);
    case (index)
      0: return -120.6;
      1: return -37.2;
      2: return 0.6;
      3: return 55.3;
      4: return 118.8;
      5: return -150.0;
      default: return 150.0;
    endcase
  endfunction

  // Rounding unit
  // An offset of (2k - 127 + 0.9) units must end at code k and (2k - 127 + 1.1) at k + 1, both with
  // 0.9 units left. A rounding unit on the wrong side ends one code away with 2.9 units.
  for (genvar i = 0; i < ROUNDING_CODES; i++) begin : rounding
    for (genvar above = 0; above < 2; above++) begin : side
      localparam int K = rounding_code(i);
      localparam real FRACTION = above ? 1.1 : 0.9;
      localparam real OFFSET = 2.0 * K - 127.0 + FRACTION;

      logic [6:0] d;
      logic cal, cmp_clk, sel12, sel3, done;

      logic_tb_channel #(.OFFSET(OFFSET * I_UNIT)) channel (
          .clk(clk), .en(en), .gain(2'd0), .d(d), .cal(cal), .cmp_clk(cmp_clk), .sel12(sel12), .sel3(sel3),
          .done(done)
      );

      initial begin
        #(CODE_CHECK_NS);
        check_code($sformatf("rounding_k%0d_%.1fu", K, FRACTION), channel.done_at, d, channel.residual(),
                   K + above, OFFSET);
      end
    end
  end

  // Offsets across the range and past each end
  for (genvar i = 0; i < OFFSETS; i++) begin : offset
    localparam real OFFSET = offset_units(i);

    logic [6:0] d;
    logic cal, cmp_clk, sel12, sel3, done;

    logic_tb_channel #(.OFFSET(OFFSET * I_UNIT)) channel (
        .clk(clk), .en(en), .gain(2'd0), .d(d), .cal(cal), .cmp_clk(cmp_clk), .sel12(sel12), .sel3(sel3),
        .done(done)
    );

    initial begin
      #(CODE_CHECK_NS);
      check_code($sformatf("offset_%.1fu", OFFSET), channel.done_at, d, channel.residual(), nearest_code(OFFSET),
                 OFFSET);
    end
  end

  // Reset values, strobe timing and calibration time
  logic [6:0] timed_d;

  logic_tb_channel #(.OFFSET(55.3 * I_UNIT)) timed (
      .clk(clk), .en(en), .gain(2'd0), .d(timed_d), .cal(timed_cal), .cmp_clk(timed_cmp_clk),
      .sel12(timed_sel12), .sel3(timed_sel3), .done(timed_done)
  );

  task automatic sample_reset;
    if (reset_what == "" && !at_reset(timed_d, timed_cal, timed_cmp_clk, timed_sel12, timed_sel3, timed_done))
      reset_what = outputs(timed_d, timed_cal, timed_cmp_clk, timed_sel12, timed_sel3, timed_done);
  endtask

  // Gain held at 30 dB through the search, 6 dB requested before enable
  logic [6:0] held_d;

  logic_tb_channel #(.OFFSET(-37.2 * I_UNIT)) held (
      .clk(clk), .en(en), .gain(2'b10), .d(held_d), .cal(held_cal), .cmp_clk(held_cmp_clk),
      .sel12(held_sel12), .sel3(held_sel3), .done(held_done)
  );

  initial begin
    #(CODE_CHECK_NS);
    check_strobe_timing;
    check_done_time;
    check_held_gain;
  end

  // 18 dB requested from enable, then changes of both gain bits after done
  logic [6:0] stepped_d;

  logic_tb_channel #(.OFFSET(0.6 * I_UNIT)) stepped (
      .clk(clk), .en(en), .gain(stepped_gain), .d(stepped_d), .cal(stepped_cal), .cmp_clk(stepped_cmp_clk),
      .sel12(stepped_sel12), .sel3(stepped_sel3), .done(stepped_done)
  );

  // en low for three cycles after done, then a second calibration
  logic [6:0] toggled_d;
  logic [6:0] first_code;

  logic_tb_channel #(.OFFSET(-120.6 * I_UNIT)) toggled (
      .clk(clk), .en(toggled_en), .gain(2'd0), .d(toggled_d), .cal(toggled_cal), .cmp_clk(toggled_cmp_clk),
      .sel12(toggled_sel12), .sel3(toggled_sel3), .done(toggled_done)
  );

  task automatic sample_toggled;
    if (toggled_what == "" && !at_reset(toggled_d, toggled_cal, toggled_cmp_clk, toggled_sel12, toggled_sel3,
                                         toggled_done))
      toggled_what = outputs(toggled_d, toggled_cal, toggled_cmp_clk, toggled_sel12, toggled_sel3, toggled_done);
  endtask

  task automatic keep_first_codes;
    first_code = toggled_d;
  endtask

  task automatic check_repeated_codes(input string name);
    check(name, toggled_d === first_code, $sformatf("code %0d, first calibration %0d", toggled_d, first_code));
  endtask

  // Summary
  initial begin
    #(STOP_NS) report(CHECKS);
    $finish;
  end

endmodule


// One channel model with its own lofcal_ctrl
module logic_tb_channel #(
    parameter real OFFSET = 0.0  // A, positive gives a positive output
) (
    input  logic       clk,
    input  logic       en,
    input  logic [1:0] gain,
    output logic [6:0] d,
    output logic       cal,
    output logic       cmp_clk,
    output logic       sel12,
    output logic       sel3,
    output logic       done
);

  logic cmp_q;
  real outp, outn;

  lofcal_channel_model #(.IOS12(OFFSET)) model (
      .inp(0.5), .inn(0.5), .vcm(0.5), .en(en), .sel12(sel12), .sel3(sel3), .d(d), .cal(cal),
      .cmp_clk(cmp_clk), .cmp_q(cmp_q), .outp(outp), .outn(outn)
  );

  lofcal_ctrl ctrl (
      .clk(clk), .en(en), .gain(gain), .cmp_q(cmp_q), .d(d), .cal(cal), .cmp_clk(cmp_clk), .sel12(sel12),
      .sel3(sel3), .done(done)
  );

  `include "logic_watch.svh"

  // Output referred to the summing nodes, in DAC units
  function automatic real residual();
    return (outp - outn) / (model.RT * model.I_UNIT);
  endfunction

endmodule
