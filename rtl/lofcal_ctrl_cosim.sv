// lofcal_ctrl with one input and one output vector for d_cosim

module lofcal_ctrl_cosim (
    input  logic [4:0]  in_vec,  // clk en gain[1] gain[0] cmp_q
    output logic [11:0] out_vec  // d[6:0] cal cmp_clk sel12 sel3 done
);

  lofcal_ctrl ctrl (
      .clk    (in_vec[4]),
      .en     (in_vec[3]),
      .gain   (in_vec[2:1]),
      .cmp_q  (in_vec[0]),
      .d      (out_vec[11:5]),
      .cal    (out_vec[4]),
      .cmp_clk(out_vec[3]),
      .sel12  (out_vec[2]),
      .sel3   (out_vec[1]),
      .done   (out_vec[0])
  );

endmodule
