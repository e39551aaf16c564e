// sar_ctrl with its ports packed into one input and one output vector for d_cosim.

module sar_cosim (
  input  logic [7:0]  ins,   // {clk_lost, test_sdi, test_shift, test_en, dec_n, dec_p, rst_n, clk}
  output logic [25:0] outs   // {test_cmp, valid, dout, dac, lat, pre_en, smp_in, smp_top}
);

  sar_ctrl ctrl (
    .clk        (ins[0]),
    .rst_n      (ins[1]),
    .clk_lost   (ins[7]),
    .dec_p      (ins[2]),
    .dec_n      (ins[3]),
    .test_en    (ins[4]),
    .test_shift (ins[5]),
    .test_sdi   (ins[6]),
    .smp_top    (outs[0]),
    .smp_in     (outs[1]),
    .pre_en     (outs[2]),
    .lat        (outs[3]),
    .dac        (outs[13:4]),
    .dout       (outs[23:14]),
    .valid      (outs[24]),
    .test_cmp   (outs[25])
  );

endmodule
