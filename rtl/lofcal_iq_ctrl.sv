// lofcal_ctrl for the I/Q pair, one search register and comparator input a channel

module lofcal_iq_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic [1:0] gain,
    input  logic       cmp_q_i,
    input  logic       cmp_q_q,
    output logic [6:0] d_i,
    output logic [6:0] d_q,
    output logic       cal,
    output logic       cmp_clk,
    output logic       sel12,
    output logic       sel3,
    output logic       done
);

  lofcal_ctrl #(.CHANNELS(2)) ctrl (
      .clk    (clk),
      .en     (en),
      .gain   (gain),
      .cmp_q  ({cmp_q_q, cmp_q_i}),
      .d      ({d_q, d_i}),
      .cal    (cal),
      .cmp_clk(cmp_clk),
      .sel12  (sel12),
      .sel3   (sel3),
      .done   (done)
  );

endmodule
