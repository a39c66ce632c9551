// lofcal_iq_ctrl with one input and one output vector for d_cosim

module lofcal_iq_ctrl_cosim (
    input  logic [5:0]  in_vec,  // clk en gain[1] gain[0] cmp_q_i cmp_q_q
    output logic [18:0] out_vec  // d_i[6:0] d_q[6:0] cal cmp_clk sel12 sel3 done
);

  lofcal_iq_ctrl ctrl (
      .clk    (in_vec[5]),
      .en     (in_vec[4]),
      .gain   (in_vec[3:2]),
      .cmp_q_i(in_vec[1]),
      .cmp_q_q(in_vec[0]),
      .d_i    (out_vec[18:12]),
      .d_q    (out_vec[11:5]),
      .cal    (out_vec[4]),
      .cmp_clk(out_vec[3]),
      .sel12  (out_vec[2]),
      .sel3   (out_vec[1]),
      .done   (out_vec[0])
  );

endmodule
