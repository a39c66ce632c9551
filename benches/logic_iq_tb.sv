`timescale 1ns / 1ps

// Known-answer checks of lofcal_iq_ctrl around two channel models at their default parameters.

module logic_iq_tb;

  localparam real I_UNIT = 0.43e-6;  // the model's default DAC unit
  localparam real EN_RISE_NS = 2200.0;
  localparam real CODE_CHECK_NS = 40000.0;
  localparam real STOP_NS = 50000.0;
  localparam real TOLERANCE = 0.3;  // on a residual, in DAC units
  localparam int ROUNDING_CODES = 3;
  localparam int OFFSET_PAIRS = 4;
  localparam int GAIN_CHANGES = 5;
  // codes of both channels, then answers, reset and timing, gain selects and the en toggle
  localparam int CHECKS = 2 * ROUNDING_CODES + 2 * OFFSET_PAIRS + 1 + 4 + 8 + 2;

  // Results
  int checks_run = 0;
  int failures = 0;

  task automatic check(input string name, input bit ok, input string what);
    checks_run++;
    if (ok) begin
      $display("check %s pass", name);
    end else begin
      failures++;
      $display("check %s fail %s", name, what);
    end
  endtask

  function automatic bit at_reset(input logic [6:0] d_i, d_q, input logic cal, cmp_clk, sel12, sel3, done);
    return d_i === 7'd64 && d_q === 7'd64 && cal === 1'b1 && cmp_clk === 1'b0 && sel12 === 1'b1 &&
           sel3 === 1'b1 && done === 1'b0;
  endfunction

  function automatic string outputs(input logic [6:0] d_i, d_q, input logic cal, cmp_clk, sel12, sel3, done);
    return $sformatf("at %.0f ns d_i %0d, d_q %0d, cal %b, cmp_clk %b, sel %b%b, done %b", $realtime, d_i, d_q,
                     cal, cmp_clk, sel12, sel3, done);
  endfunction

  // End code and residual of one channel's calibration
  task automatic check_code(input string name, input realtime done_at, input logic [6:0] d, input real residual,
                            input int expected, input real offset);
    real wanted;
    wanted = offset - (2.0 * expected - 127.0);
    if (done_at < 0)
      check(name, 1'b0, "done never rose");
    else
      check(name, d === expected && residual >= wanted - TOLERANCE && residual <= wanted + TOLERANCE,
            $sformatf("code %0d with residual %.2f u, expected code %0d with %.2f u", d, residual, expected,
                      wanted));
  endtask

  // Nearest code to an offset in DAC units, clamped to the range
  function automatic int nearest_code(input real offset);
    real code;
    code = $floor((offset + 127.0) / 2.0 + 0.5);
    return code < 0.0 ? 0 : code > 127.0 ? 127 : int'(code);
  endfunction

  function automatic int rounding_code(input int index);
    case (index)
      0: return 20;
      1: return 64;
      default: return 100;
    endcase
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

  // Clock and enable
  logic clk = 1'b0;
  logic en;

  initial begin
    #500;
    forever begin
      clk = 1'b1;
      #500;
      clk = 1'b0;
      #500;
    end
  end

  // An initialiser would set en without an event, and the asynchronous reset would then wait for the
  // first clock edge. We leave en unknown and drive it low at 1 ns, a negedge that every flop sees.
  initial begin
    #1 en = 1'b0;
    #(EN_RISE_NS - 1.0) en = 1'b1;
  end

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
  logic timed_cal, timed_cmp_clk, timed_sel12, timed_sel3, timed_done;

  logic_iq_tb_pair #(.OFFSET_I(55.3 * I_UNIT), .OFFSET_Q(-37.2 * I_UNIT)) timed (
      .clk(clk), .en(en), .gain(2'd0), .d_i(timed_d_i), .d_q(timed_d_q), .cal(timed_cal),
      .cmp_clk(timed_cmp_clk), .sel12(timed_sel12), .sel3(timed_sel3), .done(timed_done)
  );

  string reset_what = "";

  task automatic sample_reset;
    if (reset_what == "" && !at_reset(timed_d_i, timed_d_q, timed_cal, timed_cmp_clk, timed_sel12, timed_sel3,
                                       timed_done))
      reset_what = outputs(timed_d_i, timed_d_q, timed_cal, timed_cmp_clk, timed_sel12, timed_sel3, timed_done);
  endtask

  // 1 ns after en falls, then after every clock edge until it rises
  initial begin
    #2 sample_reset;
    #248 sample_reset;
    repeat (4) begin
      @(clk);
      #1 sample_reset;
    end
    #(EN_RISE_NS - 1.0 - $realtime) sample_reset;
    check("reset_en_low", reset_what == "", reset_what);
  end

  realtime cal_fell_at = -1.0;

  always @(negedge timed_cal)
    if (en === 1'b1 && cal_fell_at < 0) cal_fell_at = $realtime;

  realtime strobe_at[8], decision_at[8];
  int strobes = 0, decisions = 0, differing = 0;

  always @(posedge timed_cmp_clk)
    if (en === 1'b1) begin
      if (strobes < 8) strobe_at[strobes] = $realtime;
      strobes++;
    end

  // each bit is decided on the falling edge that ends its strobe, on both channels' answers
  always @(negedge timed_cmp_clk)
    if (en === 1'b1) begin
      if (decisions < 8) decision_at[decisions] = $realtime;
      decisions++;
      if (timed.cmp_q_i !== timed.cmp_q_q) differing++;
    end

  initial begin
    string what;
    realtime gap, needed;
    #(CODE_CHECK_NS);
    what = "";
    if (strobes != 7 || decisions != 7) begin
      what = $sformatf("%0d strobes and %0d decisions", strobes, decisions);
    end else begin
      // every strobe 1.5 us after the previous decision
      for (int k = 1; k < 7 && what == ""; k++) begin
        gap = strobe_at[k] - decision_at[k-1];
        needed = 1500.0;
        if (gap < needed - 0.001 || decision_at[k] <= strobe_at[k])
          what = $sformatf("bit %0d strobed %.0f ns after the previous decision, at least %.0f ns needed",
                           6 - k, gap, needed);
      end
    end
    check("strobe_timing", what == "", what);

    // 55.3 and -37.2 units go through codes whose answers differ at I and Q on most bits
    check("answers_differ", decisions == 7 && differing >= 3,
          $sformatf("I and Q answered differently at %0d of %0d decisions, at least 3 expected", differing,
                    decisions));

    if (timed.done_at < 0)
      check("done_time", 1'b0, "done never rose");
    else
      check("done_time", timed.done_at - EN_RISE_NS <= 20000.0,
            $sformatf("done %.2f us after en", (timed.done_at - EN_RISE_NS) / 1000.0));

    // The rounding units leave with cal, about 9 mV at each output, and the gain must not move before that
    // step has settled.
    if (timed.done_at < 0 || cal_fell_at < 0)
      check("done_after_cal", 1'b0, "cal never fell or done never rose");
    else
      check("done_after_cal", timed.done_at - cal_fell_at >= 1500.0,
            $sformatf("done %.0f ns after cal fell, at least 1500 ns needed", timed.done_at - cal_fell_at));
  end

  // Gain held at 30 dB through the search, 6 dB requested before enable
  logic [6:0] held_d_i, held_d_q;
  logic held_cal, held_cmp_clk, held_sel12, held_sel3, held_done;

  logic_iq_tb_pair #(.OFFSET_I(-37.2 * I_UNIT), .OFFSET_Q(55.3 * I_UNIT)) held (
      .clk(clk), .en(en), .gain(2'b10), .d_i(held_d_i), .d_q(held_d_q), .cal(held_cal), .cmp_clk(held_cmp_clk),
      .sel12(held_sel12), .sel3(held_sel3), .done(held_done)
  );

  initial begin
    #(CODE_CHECK_NS);
    if (held.done_at < 0)
      check("gain_30db_in_search", 1'b0, "done never rose");
    else
      check("gain_30db_in_search", held.left_30db_at < 0,
            $sformatf("sel %b at %.0f ns, before done", held.left_30db_sel, held.left_30db_at));

    if (held.done_at < 0)
      check("gain_6db_after_done", 1'b0, "done never rose");
    else
      check("gain_6db_after_done", {held_sel12, held_sel3} === 2'b00,
            $sformatf("sel %b%b at %.0f ns", held_sel12, held_sel3, $realtime));
  end

  // 18 dB requested from enable, then changes of both gain bits after done
  logic [1:0] stepped_gain = 2'b00;
  logic [6:0] stepped_d_i, stepped_d_q;
  logic stepped_cal, stepped_cmp_clk, stepped_sel12, stepped_sel3, stepped_done;

  logic_iq_tb_pair #(.OFFSET_I(0.6 * I_UNIT), .OFFSET_Q(-120.6 * I_UNIT)) stepped (
      .clk(clk), .en(en), .gain(stepped_gain), .d_i(stepped_d_i), .d_q(stepped_d_q), .cal(stepped_cal),
      .cmp_clk(stepped_cmp_clk), .sel12(stepped_sel12), .sel3(stepped_sel3), .done(stepped_done)
  );

  bit watching = 1'b0;
  realtime stepped_30db_at;
  logic [1:0] stepped_30db_sel;

  // sel12 is low at both 18 and 6 dB
  always @(stepped_sel12 or stepped_sel3 or clk)
    if (watching && stepped_sel12 !== 1'b0 && stepped_30db_at < 0) begin
      stepped_30db_at = $realtime;
      stepped_30db_sel = {stepped_sel12, stepped_sel3};
    end

  // The bits change together exactly at a rising edge, where Icarus may order the flop and the change
  // either way. In the split form the falling bit goes 1 ns before the edge and the rising bit 1 ns after,
  // so the synchroniser samples 00 (30 dB) in between.
  task automatic both_bits(input string name, input realtime rising, input logic [1:0] to, input bit split);
    logic [1:0] wanted;
    wanted = to == 2'b01 ? 2'b01 : 2'b00;
    #(rising - 1.0 - $realtime);
    stepped_30db_at = -1.0;
    watching = 1'b1;
    if (split) stepped_gain = stepped_gain & to;
    #1;
    if (!split) stepped_gain = to;
    #1;
    stepped_gain = to;
    #(rising + 4900.0 - $realtime);
    watching = 1'b0;
    if (stepped.done_at < 0)
      check(name, 1'b0, "done never rose");
    else if (stepped_30db_at >= 0)
      check(name, 1'b0, $sformatf("sel %b at %.0f ns", stepped_30db_sel, stepped_30db_at));
    else
      check(name, {stepped_sel12, stepped_sel3} === wanted,
            $sformatf("sel %b%b at %.0f ns, %b requested", stepped_sel12, stepped_sel3, $realtime, wanted));
  endtask

  initial begin
    #(EN_RISE_NS) stepped_gain = 2'b01;
    both_bits("gain_01_to_10_at_edge", 22500.0, 2'b10, 1'b0);
    both_bits("gain_10_to_01_at_edge", 28500.0, 2'b01, 1'b0);
    both_bits("gain_01_to_10_split", 34500.0, 2'b10, 1'b1);
    both_bits("gain_10_to_01_split", 40500.0, 2'b01, 1'b1);
  end

  initial begin
    #22000.0;
    if (stepped.done_at < 0)
      check("gain_18db_from_enable", 1'b0, "done never rose");
    else if (stepped.left_30db_at >= 0)
      check("gain_18db_from_enable", 1'b0,
            $sformatf("sel %b at %.0f ns, before done", stepped.left_30db_sel, stepped.left_30db_at));
    else
      check("gain_18db_from_enable", {stepped_sel12, stepped_sel3} === 2'b01,
            $sformatf("sel %b%b at %.0f ns, after done", stepped_sel12, stepped_sel3, $realtime));
  end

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
  logic toggled_en;
  logic [6:0] toggled_d_i, toggled_d_q;
  logic toggled_cal, toggled_cmp_clk, toggled_sel12, toggled_sel3, toggled_done;

  logic_iq_tb_pair #(.OFFSET_I(-120.6 * I_UNIT), .OFFSET_Q(118.8 * I_UNIT)) toggled (
      .clk(clk), .en(toggled_en), .gain(2'd0), .d_i(toggled_d_i), .d_q(toggled_d_q), .cal(toggled_cal),
      .cmp_clk(toggled_cmp_clk), .sel12(toggled_sel12), .sel3(toggled_sel3), .done(toggled_done)
  );

  string toggled_what = "";

  task automatic sample_toggled;
    if (toggled_what == "" && !at_reset(toggled_d_i, toggled_d_q, toggled_cal, toggled_cmp_clk, toggled_sel12,
                                         toggled_sel3, toggled_done))
      toggled_what = outputs(toggled_d_i, toggled_d_q, toggled_cal, toggled_cmp_clk, toggled_sel12,
                             toggled_sel3, toggled_done);
  endtask

  initial begin
    logic [6:0] first_i, first_q;
    realtime first_done;
    #1 toggled_en = 1'b0;
    #(EN_RISE_NS - 1.0) toggled_en = 1'b1;

    #(24200.0 - $realtime);
    first_i = toggled_d_i;
    first_q = toggled_d_q;
    first_done = toggled.done_at;
    toggled_en = 1'b0;
    #1 sample_toggled;
    repeat (6) begin
      @(clk);
      #1 sample_toggled;
    end
    #(27200.0 - 1.0 - $realtime) sample_toggled;
    #1 toggled_en = 1'b1;
    if (first_done < 0)
      check("en_toggle_reset", 1'b0, "done never rose before en fell");
    else
      check("en_toggle_reset", toggled_what == "", toggled_what);

    #(49000.0 - $realtime);
    if (first_done < 0)
      check("en_toggle_recalibration", 1'b0, "done never rose before en fell");
    else if (toggled_done !== 1'b1 || toggled.last_done_at < 27200.0)
      check("en_toggle_recalibration", 1'b0, "done never rose after en rose again");
    else
      check("en_toggle_recalibration", toggled_d_i === first_i && toggled_d_q === first_q,
            $sformatf("codes %0d and %0d, first calibration %0d and %0d", toggled_d_i, toggled_d_q, first_i,
                      first_q));
  end

  // Summary
  // A check that never ran counts as a failure, and its missing line fails the bench's parser.
  initial begin
    #(STOP_NS);
    $display("failures = %0d", failures + (CHECKS > checks_run ? CHECKS - checks_run : 0));
    $display("checks = %0d", CHECKS);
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

  realtime done_at = -1.0;
  realtime last_done_at = -1.0;

  always @(posedge done) begin
    if (done_at < 0) done_at = $realtime;
    last_done_at = $realtime;
  end

  // First time the selects leave 30 dB before the first done
  realtime left_30db_at = -1.0;
  logic [1:0] left_30db_sel;

  always @(sel12 or sel3 or done or clk)
    if (!$isunknown(en) && done_at < 0 && left_30db_at < 0 && {sel12, sel3} !== 2'b11) begin
      left_30db_at = $realtime;
      left_30db_sel = {sel12, sel3};
    end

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
