// Checks shared by logic_tb and logic_iq_tb, included at the top of each module.
// The testbench connects the instances timed, held, stepped and toggled to the signals declared here and
// gives the tasks sample_reset, sample_toggled, keep_first_codes and check_repeated_codes, which see the codes.

  localparam real I_UNIT = 0.43e-6;  // the model's default DAC unit
  localparam real EN_RISE_NS = 2200.0;
  localparam real CODE_CHECK_NS = 40000.0;
  localparam real STOP_NS = 50000.0;
  localparam real TOLERANCE = 0.3;  // on a residual, in DAC units
  localparam int ROUNDING_CODES = 3;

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

  // A check that never ran counts as a failure, and its missing line fails the bench's parser.
  task automatic report(input int checks);
    $display("failures = %0d", failures + (checks > checks_run ? checks - checks_run : 0));
    $display("checks = %0d", checks);
  endtask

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

  // Reset values, strobe timing and calibration time
  logic timed_cal, timed_cmp_clk, timed_sel12, timed_sel3, timed_done;
  string reset_what = "";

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

  task automatic check_strobe_timing;
    string what;
    realtime gap, needed;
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
  endtask

  task automatic check_done_time;
    if (timed.done_at < 0)
      check("done_time", 1'b0, "done never rose");
    else
      check("done_time", timed.done_at - EN_RISE_NS <= 20000.0,
            $sformatf("done %.2f us after en", (timed.done_at - EN_RISE_NS) / 1000.0));

    // The rounding unit leaves with cal, about 9 mV at each output, and the gain must not move before
    // that step has settled.
    if (timed.done_at < 0 || cal_fell_at < 0)
      check("done_after_cal", 1'b0, "cal never fell or done never rose");
    else
      check("done_after_cal", timed.done_at - cal_fell_at >= 1500.0,
            $sformatf("done %.0f ns after cal fell, at least 1500 ns needed", timed.done_at - cal_fell_at));
  endtask

  // Gain held at 30 dB through the search, 6 dB requested before enable
  logic held_cal, held_cmp_clk, held_sel12, held_sel3, held_done;

  task automatic check_held_gain;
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
  endtask

  // 18 dB requested from enable, then changes of both gain bits after done
  logic [1:0] stepped_gain = 2'b00;
  logic stepped_cal, stepped_cmp_clk, stepped_sel12, stepped_sel3, stepped_done;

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
  logic toggled_cal, toggled_cmp_clk, toggled_sel12, toggled_sel3, toggled_done;
  string toggled_what = "";

  initial begin
    realtime first_done;
    #1 toggled_en = 1'b0;
    #(EN_RISE_NS - 1.0) toggled_en = 1'b1;

    #(24200.0 - $realtime);
    keep_first_codes;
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
      check_repeated_codes("en_toggle_recalibration");
  end
