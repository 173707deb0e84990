// Offset calibration search

module offset_calibration (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       sign,
    output logic [5:0] code,
    output logic       done,
    output logic       cmp_en
);

  // Synchronise the reset release
  logic [1:0] reset_sync;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_sync_n = reset_sync[1];

  // Step through the search
  logic [2:0] step;
  logic [2:0] bit_index;

  assign bit_index = 3'd7 - step;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      step   <= 3'd0;
      sign   <= 1'b0;
      code   <= 6'd0;
      done   <= 1'b0;
      cmp_en <= 1'b1;
    end else if (!done) begin
      step <= step + 3'd1;

      // Skip step 0, because its decision was taken while the search was still in reset
      if (step == 3'd1) begin
        sign    <= cmp;
        code[5] <= 1'b1;
      end else if (step != 3'd0) begin
        // Keep the trial bit while the output still leans the same way
        if (cmp != sign) code[bit_index] <= 1'b0;

        if (step == 3'd7) begin
          done   <= 1'b1;
          cmp_en <= 1'b0;
        end else begin
          code[bit_index - 3'd1] <= 1'b1;
        end
      end
    end
  end

endmodule
