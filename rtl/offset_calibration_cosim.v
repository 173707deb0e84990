// Offset calibration for d_cosim

module offset_calibration_cosim (
    input  wire [18:0] in,
    output wire [17:0] out
);

  offset_calibration calibration (
      .clk      (in[0]),
      .rst_n    (in[1]),
      .cmp      (in[2]),
      .track    (in[3]),
      .load     (in[4]),
      .preset   (in[18:5]),
      .sign     (out[6]),
      .code     (out[5:0]),
      .done     (out[7]),
      .cmp_en   (out[8]),
      .chop     (out[9]),
      .avg      (out[10]),
      .trim     (out[16:11]),
      .trim_sign(out[17])
  );

endmodule
