`timescale 1ns / 1ps

// Known-answer checks of lofcal_ctrl around the channel model at its default parameters.

module logic_tb;

  localparam real I_UNIT = 0.43e-6;  // the model's default DAC unit
  localparam real EN_RISE_NS = 2200.0;
  localparam real CODE_CHECK_NS = 40000.0;
  localparam real STOP_NS = 50000.0;
  localparam real TOLERANCE = 0.3;  // on a residual, in DAC units
  localparam int ROUNDING_CODES = 3;
  localparam int OFFSETS = 7;
  // codes, then reset and timing, gain selects and the en toggle
  localparam int CHECKS = 2 * ROUNDING_CODES + OFFSETS + 4 + 7 + 2;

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

  function automatic bit at_reset(input logic [6:0] d, input logic cal, cmp_clk, sel12, sel3, done);
    return d === 7'd64 && cal === 1'b1 && cmp_clk === 1'b0 && sel12 === 1'b1 && sel3 === 1'b1 && done === 1'b0;
  endfunction

  function automatic string outputs(input logic [6:0] d, input logic cal, cmp_clk, sel12, sel3, done);
    return $sformatf("at %.0f ns d %0d, cal %b, cmp_clk %b, sel %b%b, done %b", $realtime, d, cal, cmp_clk,
                     sel12, sel3, done);
  endfunction

  // End code and residual of one calibration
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
  logic timed_cal, timed_cmp_clk, timed_sel12, timed_sel3, timed_done;

  logic_tb_channel #(.OFFSET(55.3 * I_UNIT)) timed (
      .clk(clk), .en(en), .gain(2'd0), .d(timed_d), .cal(timed_cal), .cmp_clk(timed_cmp_clk),
      .sel12(timed_sel12), .sel3(timed_sel3), .done(timed_done)
  );

  string reset_what = "";

  task automatic sample_reset;
    if (reset_what == "" && !at_reset(timed_d, timed_cal, timed_cmp_clk, timed_sel12, timed_sel3, timed_done))
      reset_what = outputs(timed_d, timed_cal, timed_cmp_clk, timed_sel12, timed_sel3, timed_done);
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
  int strobes = 0, decisions = 0;

  always @(posedge timed_cmp_clk)
    if (en === 1'b1) begin
      if (strobes < 8) strobe_at[strobes] = $realtime;
      strobes++;
    end

  // each bit is decided on the falling edge that ends its strobe
  always @(negedge timed_cmp_clk)
    if (en === 1'b1) begin
      if (decisions < 8) decision_at[decisions] = $realtime;
      decisions++;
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

    if (timed.done_at < 0)
      check("done_time", 1'b0, "done never rose");
    else
      check("done_time", timed.done_at - EN_RISE_NS <= 20000.0,
            $sformatf("done %.2f us after en", (timed.done_at - EN_RISE_NS) / 1000.0));

    // The rounding unit leaves with cal, about 9 mV at the output, and the gain must not move before that
    // step has settled.
    if (timed.done_at < 0 || cal_fell_at < 0)
      check("done_after_cal", 1'b0, "cal never fell or done never rose");
    else
      check("done_after_cal", timed.done_at - cal_fell_at >= 1500.0,
            $sformatf("done %.0f ns after cal fell, at least 1500 ns needed", timed.done_at - cal_fell_at));
  end

  // Gain held at 30 dB through the search, 6 dB requested before enable
  logic [6:0] held_d;
  logic held_cal, held_cmp_clk, held_sel12, held_sel3, held_done;

  logic_tb_channel #(.OFFSET(-37.2 * I_UNIT)) held (
      .clk(clk), .en(en), .gain(2'b10), .d(held_d), .cal(held_cal), .cmp_clk(held_cmp_clk),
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
  logic [6:0] stepped_d;
  logic stepped_cal, stepped_cmp_clk, stepped_sel12, stepped_sel3, stepped_done;

  logic_tb_channel #(.OFFSET(0.6 * I_UNIT)) stepped (
      .clk(clk), .en(en), .gain(stepped_gain), .d(stepped_d), .cal(stepped_cal), .cmp_clk(stepped_cmp_clk),
      .sel12(stepped_sel12), .sel3(stepped_sel3), .done(stepped_done)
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

  // en low for three cycles after done, then a second calibration
  logic toggled_en;
  logic [6:0] toggled_d;
  logic toggled_cal, toggled_cmp_clk, toggled_sel12, toggled_sel3, toggled_done;

  logic_tb_channel #(.OFFSET(-120.6 * I_UNIT)) toggled (
      .clk(clk), .en(toggled_en), .gain(2'd0), .d(toggled_d), .cal(toggled_cal), .cmp_clk(toggled_cmp_clk),
      .sel12(toggled_sel12), .sel3(toggled_sel3), .done(toggled_done)
  );

  string toggled_what = "";

  task automatic sample_toggled;
    if (toggled_what == "" && !at_reset(toggled_d, toggled_cal, toggled_cmp_clk, toggled_sel12, toggled_sel3,
                                         toggled_done))
      toggled_what = outputs(toggled_d, toggled_cal, toggled_cmp_clk, toggled_sel12, toggled_sel3, toggled_done);
  endtask

  initial begin
    logic [6:0] first_code;
    realtime first_done;
    #1 toggled_en = 1'b0;
    #(EN_RISE_NS - 1.0) toggled_en = 1'b1;

    #(24200.0 - $realtime);
    first_code = toggled_d;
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
      check("en_toggle_recalibration", toggled_d === first_code,
            $sformatf("code %0d, first calibration %0d", toggled_d, first_code));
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

  // Output referred to the summing nodes, in DAC units
  function automatic real residual();
    return (outp - outn) / (model.RT * model.I_UNIT);
  endfunction

endmodule
