// Offset calibration for d_cosim

module offset_calibration_cosim (
    input  wire [2:0] in,
    output wire [8:0] out
);

  offset_calibration calibration (
      .clk   (in[0]),
      .rst_n (in[1]),
      .cmp   (in[2]),
      .sign  (out[6]),
      .code  (out[5:0]),
      .done  (out[7]),
      .cmp_en(out[8])
  );

endmodule
