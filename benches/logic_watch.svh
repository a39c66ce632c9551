// Done and gain-select watch shared by the channel wrappers of logic_tb and logic_iq_tb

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
