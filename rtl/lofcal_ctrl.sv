// Offset calibration and gain control for one baseband channel, or for the
// I/Q pair with CHANNELS = 2.
// After en is released, we wait three cycles and then run a 7-bit
// successive-approximation search on each channel's trim DAC, strobing the
// comparators on a rising edge and deciding each bit on the falling edge that
// follows. The channels share the schedule, cal, done and the gain selects,
// and each keeps its own search register and comparator input.
// Every decision is followed by an extra cycle of settling because the
// biquad rings after each code step. When the search ends, cal drops at
// once, while done and the release of sel12/sel3 to a filtered copy of gain
// wait two more cycles for the rounding unit's step to settle.

module lofcal_ctrl #(
    parameter int CHANNELS = 1  // 1, or 2 for I (channel 0) and Q (channel 1)
) (
    input  logic                  clk,
    input  logic                  en,
    input  logic [1:0]            gain,
    input  logic [CHANNELS-1:0]   cmp_q,
    output logic [7*CHANNELS-1:0] d,
    output logic                  cal,
    output logic                  cmp_clk,
    output logic                  sel12,
    output logic                  sel3,
    output logic                  done
);

  if (CHANNELS != 1 && CHANNELS != 2) begin : channels_check
    $error("lofcal_ctrl: CHANNELS must be 1 or 2");
  end

  // Reset release
  logic en_meta, rst_n;

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      en_meta <= 1'b0;
      rst_n   <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      rst_n   <= en_meta;
    end

  // Strobe schedule
  // The count runs from the first rising edge after release. A strobe on
  // every second count leaves 1.5 us from each decision to the next strobe.
  // Half a cycle is not enough for the low bits: at ss_cold (f0 = 1.48 MHz,
  // Q = 1.07) the output still rings by 11 % of a code step after 0.5 us,
  // which is about one DAC unit after the bit 3 decision.
  logic [3:0] count;
  logic       strobe_due;
  logic       strobe_rise, strobe_fall;

  always_comb
    case (count)
      4'd2, 4'd4, 4'd6, 4'd8, 4'd10, 4'd12, 4'd14: strobe_due = 1'b1;
      default: strobe_due = 1'b0;
    endcase

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count       <= 4'd0;
      strobe_rise <= 1'b0;
    end else begin
      if (count != 4'd15) count <= count + 4'd1;
      if (strobe_due) strobe_rise <= ~strobe_rise;
    end

  // The strobe is the difference of a rising-edge and a falling-edge toggle,
  // so it is high from a rising edge to the next falling edge and comes
  // straight from flops without gating the clock.
  assign cmp_clk = strobe_rise ^ strobe_fall;

  // Search
  // One trial bit walks down for every channel, and each channel keeps or
  // clears it in its own code.
  logic [CHANNELS-1:0][6:0] code;
  logic [6:0]               trial;
  logic                     finished;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      strobe_fall <= 1'b0;
      code        <= {CHANNELS{7'b1000000}};
      trial       <= 7'b1000000;
      finished    <= 1'b0;
    end else begin
      strobe_fall <= strobe_rise;
      if (cmp_clk && !finished) begin
        for (int k = 0; k < CHANNELS; k++)
          // Keep the trial bit while the output is still positive.
          code[k] <= (cmp_q[k] ? code[k] : code[k] & ~trial) | (trial >> 1);
        trial <= trial >> 1;
        if (trial[0]) finished <= 1'b1;
      end
    end

  // Release
  // Dropping cal removes the rounding unit, about 9 mV at the output. The
  // gain is held at 30 dB until the second rising edge after that, 1.5 us
  // later, so the first gain change never lands on that step.
  logic armed, released;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      armed    <= 1'b0;
      released <= 1'b0;
    end else if (finished) begin
      armed    <= 1'b1;
      released <= armed;
    end

  assign d    = code;
  assign cal  = ~finished;
  assign done = released;

  // Gain select
  // Two synchronized samples must agree before a value is taken, so a
  // change of both bits never shows an intermediate setting.
  logic [1:0] gain_meta, gain_sync, gain_last;
  logic       sel12_q, sel3_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gain_meta <= 2'd0;
      gain_sync <= 2'd0;
      gain_last <= 2'd0;
      sel12_q   <= 1'b1;
      sel3_q    <= 1'b1;
    end else begin
      gain_meta <= gain;
      gain_sync <= gain_meta;
      gain_last <= gain_sync;

      // 30 dB until the release, then 30, 18, 6 and 6 dB
      if (!released) begin
        sel12_q <= 1'b1;
        sel3_q  <= 1'b1;
      end else if (gain_sync == gain_last) begin
        sel12_q <= gain_sync == 2'd0;
        sel3_q  <= !gain_sync[1];
      end
    end

  assign sel12 = sel12_q;
  assign sel3  = sel3_q;

endmodule
