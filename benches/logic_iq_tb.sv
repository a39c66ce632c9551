`timescale 1ns / 1ps

// Known-answer checks of lofcal_iq_ctrl around two channel models at their default parameters.

module logic_iq_tb;

  `include "logic_checks.svh"

  localparam int OFFSET_PAIRS = 4;
  localparam int GAIN_CHANGES = 5;
  // codes of both channels, then answers, reset and timing, gain selects and the en toggle
  localparam int CHECKS = 2 * ROUNDING_CODES + 2 * OFFSET_PAIRS + 1 + 4 + 8 + 2;

  function automatic bit at_reset(input logic [6:0] d_i, d_q, input logic cal, cmp_clk, sel12, sel3, done);
    return d_i === 7'd64 && d_q === 7'd64 && cal === 1'b1 && cmp_clk === 1'b0 && sel12 === 1'b1 &&
           sel3 === 1'b1 && done === 1'b0;
  endfunction

  function automatic string outputs(input logic [6:0] d_i, d_q, input logic cal, cmp_clk, sel12, sel3, done);
    return $sformatf("at %.0f ns d_i %0d, d_q %0d, cal %b, cmp_clk %b, sel %b%b, done %b", $realtime, d_i, d_q,
                     cal, cmp_clk, sel12, sel3, done);
  endfunction

  // Offsets in DAC units, clear of the decision thresholds at even units, I and Q on different codes
  function automatic real offset_i_units(input int index);
    case (index)
      0: return -120.6;
      1: return 55.3;
      2: return 0.6;
      default: return 150.0;
    endcase
  endfunction

  function automatic real offset_q_units(input int index);
    case (index)
      0: return 118.8;
      1: return -37.2;
      2: return -150.0;
      default: return -0.6;
    endcase
  endfunction

  // Rounding unit
  // I gets (2k - 127 + 0.9) units and must end at code k, Q gets (2k - 127 + 1.1) and must end at k + 1,
  // both with 0.9 units left, so the two comparators answer differently at the last bit.
  for (genvar i = 0; i < ROUNDING_CODES; i++) begin : rounding
    localparam int K = rounding_code(i);
    localparam real OFFSET_I = 2.0 * K - 127.0 + 0.9;
    localparam real OFFSET_Q = 2.0 * K - 127.0 + 1.1;

    logic [6:0] d_i, d_q;
    logic cal, cmp_clk, sel12, sel3, done;

    logic_iq_tb_pair #(.OFFSET_I(OFFSET_I * I_UNIT), .OFFSET_Q(OFFSET_Q * I_UNIT)) pair (
        .clk(clk), .en(en), .gain(2'd0), .d_i(d_i), .d_q(d_q), .cal(cal), .cmp_clk(cmp_clk), .sel12(sel12),
        .sel3(sel3), .done(done)
    );

    initial begin
      #(CODE_CHECK_NS);
      check_code($sformatf("rounding_k%0d_i_0.9u", K), pair.done_at, d_i, pair.residual_i(), K, OFFSET_I);
      check_code($sformatf("rounding_k%0d_q_1.1u", K), pair.done_at, d_q, pair.residual_q(), K + 1, OFFSET_Q);
    end
  end

  // Offsets across the range and past each end, a different one at I and Q
  for (genvar i = 0; i < OFFSET_PAIRS; i++) begin : offset
    localparam real OFFSET_I = offset_i_units(i);
    localparam real OFFSET_Q = offset_q_units(i);

    logic [6:0] d_i, d_q;
    logic cal, cmp_clk, sel12, sel3, done;

    logic_iq_tb_pair #(.OFFSET_I(OFFSET_I * I_UNIT), .OFFSET_Q(OFFSET_Q * I_UNIT)) pair (
        .clk(clk), .en(en), .gain(2'd0), .d_i(d_i), .d_q(d_q), .cal(cal), .cmp_clk(cmp_clk), .sel12(sel12),
        .sel3(sel3), .done(done)
    );

    initial begin
      #(CODE_CHECK_NS);
      check_code($sformatf("offset%0d_i_%.1fu", i, OFFSET_I), pair.done_at, d_i, pair.residual_i(),
                 nearest_code(OFFSET_I), OFFSET_I);
      check_code($sformatf("offset%0d_q_%.1fu", i, OFFSET_Q), pair.done_at, d_q, pair.residual_q(),
                 nearest_code(OFFSET_Q), OFFSET_Q);
    end
  end

  // Reset values, strobe timing and calibration time
  logic [6:0] timed_d_i, timed_d_q;

  logic_iq_tb_pair #(.OFFSET_I(55.3 * I_UNIT), .OFFSET_Q(-37.2 * I_UNIT)) timed (
      .clk(clk), .en(en), .gain(2'd0), .d_i(timed_d_i), .d_q(timed_d_q), .cal(timed_cal),
      .cmp_clk(timed_cmp_clk), .sel12(timed_sel12), .sel3(timed_sel3), .done(timed_done)
  );

  task automatic sample_reset;
    if (reset_what == "" && !at_reset(timed_d_i, timed_d_q, timed_cal, timed_cmp_clk, timed_sel12, timed_sel3,
                                       timed_done))
      reset_what = outputs(timed_d_i, timed_d_q, timed_cal, timed_cmp_clk, timed_sel12, timed_sel3, timed_done);
  endtask

  // I and Q answers at each decision
  int differing = 0;

  always @(negedge timed_cmp_clk)
    if (en === 1'b1 && timed.cmp_q_i !== timed.cmp_q_q) differing++;

  // Gain held at 30 dB through the search, 6 dB requested before enable
  logic [6:0] held_d_i, held_d_q;

  logic_iq_tb_pair #(.OFFSET_I(-37.2 * I_UNIT), .OFFSET_Q(55.3 * I_UNIT)) held (
      .clk(clk), .en(en), .gain(2'b10), .d_i(held_d_i), .d_q(held_d_q), .cal(held_cal), .cmp_clk(held_cmp_clk),
      .sel12(held_sel12), .sel3(held_sel3), .done(held_done)
  );

  initial begin
    #(CODE_CHECK_NS);
    check_strobe_timing;

    // 55.3 and -37.2 units go through codes whose answers differ at I and Q on most bits
    check("answers_differ", decisions == 7 && differing >= 3,
          $sformatf("I and Q answered differently at %0d of %0d decisions, at least 3 expected", differing,
                    decisions));

    check_done_time;
    check_held_gain;
  end

  // 18 dB requested from enable, then changes of both gain bits after done
  logic [6:0] stepped_d_i, stepped_d_q;

  logic_iq_tb_pair #(.OFFSET_I(0.6 * I_UNIT), .OFFSET_Q(-120.6 * I_UNIT)) stepped (
      .clk(clk), .en(en), .gain(stepped_gain), .d_i(stepped_d_i), .d_q(stepped_d_q), .cal(stepped_cal),
      .cmp_clk(stepped_cmp_clk), .sel12(stepped_sel12), .sel3(stepped_sel3), .done(stepped_done)
  );

  // Both models must take every gain change at the same rising edge: the release to 18 dB and the four
  // changes above.
  initial begin
    string what;
    #(STOP_NS - 1000.0);
    what = "";
    if (stepped.gain_changes_i != GAIN_CHANGES || stepped.gain_changes_q != GAIN_CHANGES)
      what = $sformatf("%0d gain changes at I and %0d at Q, %0d expected", stepped.gain_changes_i,
                       stepped.gain_changes_q, GAIN_CHANGES);
    for (int k = 0; k < GAIN_CHANGES && what == ""; k++)
      if (stepped.gain_change_i_at[k] != stepped.gain_change_q_at[k])
        what = $sformatf("gain change %0d at %.0f ns at I and %.0f ns at Q", k, stepped.gain_change_i_at[k],
                         stepped.gain_change_q_at[k]);
      else if (stepped.gain_change_i_at[k] != stepped.gain_change_rise_at[k])
        what = $sformatf("gain change %0d at %.0f ns, off the rising edge at %.0f ns", k,
                         stepped.gain_change_i_at[k], stepped.gain_change_rise_at[k]);
    check("gain_same_edge", what == "", what);
  end

  // en low for three cycles after done, then a second calibration of both channels
  logic [6:0] toggled_d_i, toggled_d_q;
  logic [6:0] first_i, first_q;

  logic_iq_tb_pair #(.OFFSET_I(-120.6 * I_UNIT), .OFFSET_Q(118.8 * I_UNIT)) toggled (
      .clk(clk), .en(toggled_en), .gain(2'd0), .d_i(toggled_d_i), .d_q(toggled_d_q), .cal(toggled_cal),
      .cmp_clk(toggled_cmp_clk), .sel12(toggled_sel12), .sel3(toggled_sel3), .done(toggled_done)
  );

  task automatic sample_toggled;
    if (toggled_what == "" && !at_reset(toggled_d_i, toggled_d_q, toggled_cal, toggled_cmp_clk, toggled_sel12,
                                         toggled_sel3, toggled_done))
      toggled_what = outputs(toggled_d_i, toggled_d_q, toggled_cal, toggled_cmp_clk, toggled_sel12,
                             toggled_sel3, toggled_done);
  endtask

  task automatic keep_first_codes;
    first_i = toggled_d_i;
    first_q = toggled_d_q;
  endtask

  task automatic check_repeated_codes(input string name);
    check(name, toggled_d_i === first_i && toggled_d_q === first_q,
          $sformatf("codes %0d and %0d, first calibration %0d and %0d", toggled_d_i, toggled_d_q, first_i,
                    first_q));
  endtask

  // Summary
  initial begin
    #(STOP_NS) report(CHECKS);
    $finish;
  end

endmodule


// An I and a Q channel model around one lofcal_iq_ctrl
module logic_iq_tb_pair #(
    parameter real OFFSET_I = 0.0,  // A, positive gives a positive output
    parameter real OFFSET_Q = 0.0
) (
    input  logic       clk,
    input  logic       en,
    input  logic [1:0] gain,
    output logic [6:0] d_i,
    output logic [6:0] d_q,
    output logic       cal,
    output logic       cmp_clk,
    output logic       sel12,
    output logic       sel3,
    output logic       done
);

  logic cmp_q_i, cmp_q_q;
  real outp_i, outn_i, outp_q, outn_q;

  lofcal_channel_model #(.IOS12(OFFSET_I)) model_i (
      .inp(0.5), .inn(0.5), .vcm(0.5), .en(en), .sel12(sel12), .sel3(sel3), .d(d_i), .cal(cal),
      .cmp_clk(cmp_clk), .cmp_q(cmp_q_i), .outp(outp_i), .outn(outn_i)
  );

  lofcal_channel_model #(.IOS12(OFFSET_Q)) model_q (
      .inp(0.5), .inn(0.5), .vcm(0.5), .en(en), .sel12(sel12), .sel3(sel3), .d(d_q), .cal(cal),
      .cmp_clk(cmp_clk), .cmp_q(cmp_q_q), .outp(outp_q), .outn(outn_q)
  );

  lofcal_iq_ctrl ctrl (
      .clk(clk), .en(en), .gain(gain), .cmp_q_i(cmp_q_i), .cmp_q_q(cmp_q_q), .d_i(d_i), .d_q(d_q), .cal(cal),
      .cmp_clk(cmp_clk), .sel12(sel12), .sel3(sel3), .done(done)
  );

  `include "logic_watch.svh"

  // Gain changes as each model sees them, with the last rising edge before each
  realtime last_rise_at = -1.0;
  realtime gain_change_i_at[8], gain_change_q_at[8], gain_change_rise_at[8];
  int gain_changes_i = 0, gain_changes_q = 0;

  always @(posedge clk) last_rise_at = $realtime;

  always @(model_i.sel12 or model_i.sel3)
    if (en === 1'b1) begin
      if (gain_changes_i < 8) begin
        gain_change_i_at[gain_changes_i] = $realtime;
        gain_change_rise_at[gain_changes_i] = last_rise_at;
      end
      gain_changes_i++;
    end

  always @(model_q.sel12 or model_q.sel3)
    if (en === 1'b1) begin
      if (gain_changes_q < 8) gain_change_q_at[gain_changes_q] = $realtime;
      gain_changes_q++;
    end

  // Outputs referred to the summing nodes, in DAC units
  function automatic real residual_i();
    return (outp_i - outn_i) / (model_i.RT * model_i.I_UNIT);
  endfunction

  function automatic real residual_q();
    return (outp_q - outn_q) / (model_q.RT * model_q.I_UNIT);
  endfunction

endmodule
