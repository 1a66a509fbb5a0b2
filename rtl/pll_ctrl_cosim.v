// pll_ctrl with one input and one output vector, as d_cosim wants it.

module pll_ctrl_cosim (
  input  logic [17:0] in_bits,
  output logic [25:0] out_bits
);

  logic [7:0] reg_rdata_unused;

  pll_ctrl core (
    .ref_clk   (in_bits[0]),
    .fb_clk    (in_bits[1]),
    .rst_n     (in_bits[2]),
    .sleep     (in_bits[3]),
    .early     (in_bits[4]),
    .late      (in_bits[5]),
    .reg_we    (in_bits[6]),
    .reg_addr  (in_bits[9:7]),
    .reg_wdata (in_bits[17:10]),
    .reg_rdata (reg_rdata_unused),
    .band      (out_bits[5:0]),
    .range     (out_bits[7:6]),
    .icp       (out_bits[11:8]),
    .ndiv      (out_bits[15:12]),
    .cp_en     (out_bits[16]),
    .clamp     (out_bits[17]),
    .hold      (out_bits[18]),
    .osc_en    (out_bits[19]),
    .div_rst_n (out_bits[20]),
    .pfd_rst   (out_bits[21]),
    .buf_en    (out_bits[22]),
    .lock      (out_bits[23]),
    .lol       (out_bits[24]),
    .cal_fail  (out_bits[25])
  );

endmodule
