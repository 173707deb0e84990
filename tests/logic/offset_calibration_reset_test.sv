// Offset calibration reset test

`timescale 1ns / 1ps

module offset_calibration_reset_test;

  localparam int Cases = 3;
  localparam int ResetCycles = 4;
  localparam int ReleasedCycles = 12;
  localparam int FirstDecision = 4;
  localparam int Outputs = 9;

  logic clk = 1'b0;
  logic rst_n;
  logic [Cases-1:0] cmp;
  logic [Outputs-1:0] outputs[Cases];
  logic [Outputs-1:0] unknown[Cases];
  int released_cycle = 0;

  always #25 clk = ~clk;

  for (genvar index = 0; index < Cases; index++) begin : search
    logic       sign;
    logic [5:0] code;
    logic       done;
    logic       cmp_en;

    offset_calibration calibration (
        .clk   (clk),
        .rst_n (rst_n),
        .cmp   (cmp[index]),
        .sign  (sign),
        .code  (code),
        .done  (done),
        .cmp_en(cmp_en)
    );

    assign outputs[index] = {cmp_en, done, sign, code};
  end

  // Name the cases, each with its own search from power-up
  // The third drives cmp unknown through reset and until the falling edge before the
  // first decision is read, as a comparator that has not yet decided would. Every
  // output must stay known, because the search takes no decision before then.
  function automatic string case_name(int index);
    if (index == 0) return "cmp low";
    if (index == 1) return "cmp high";
    return "cmp unknown until the first decision";
  endfunction

  function automatic string output_name(int position);
    if (position < 6) return $sformatf("code[%0d]", position);
    if (position == 6) return "sign";
    if (position == 7) return "done";
    return "cmp_en";
  endfunction

  // Record every output bit that is x or z, once for each case
  task automatic check_outputs(string phase, int cycle);
    logic [Outputs-1:0] word;
    logic value;

    for (int index = 0; index < Cases; index++) begin
      word = outputs[index];
      for (int position = 0; position < Outputs; position++) begin
        value = word[position];
        if (value !== 1'b0 && value !== 1'b1 && !unknown[index][position]) begin
          unknown[index][position] = 1'b1;
          $display("UNKNOWN %s: %s is %b at %s cycle %0d (%t)", case_name(index), output_name(position), value,
                   phase, cycle, $realtime);
        end
      end
    end
  endtask

  // Let the third comparator decide from the falling edge before the first decision
  always @(negedge clk) begin
    if (rst_n === 1'b1 && released_cycle >= FirstDecision - 1) cmp[2] <= cmp[2] !== 1'b1;
  end

  initial begin
    int count;

    $timeformat(-9, 0, " ns", 0);
    cmp = {1'bx, 1'b1, 1'b0};
    for (int index = 0; index < Cases; index++) unknown[index] = '0;

    // Apply reset with the clock running
    $display("reset test: applying reset");
    #10 rst_n = 1'b0;
    for (int cycle = 1; cycle <= ResetCycles; cycle++) begin
      @(posedge clk);
      #1 check_outputs("reset", cycle);
    end

    // Release reset in the low half and follow the search
    @(negedge clk);
    #10 rst_n = 1'b1;
    $display("reset test: released at %0t", $realtime);
    for (int cycle = 1; cycle <= ReleasedCycles; cycle++) begin
      @(posedge clk);
      released_cycle = cycle;
      #1 check_outputs("release", cycle);
    end

    // Report the count
    count = 0;
    for (int index = 0; index < Cases; index++) begin
      $display("reset test: %s, %0d of %0d outputs unknown", case_name(index), $countones(unknown[index]), Outputs);
      count += $countones(unknown[index]);
    end
    $display("unknown_outputs = %0d", count);
    if (count > 0) $fatal(1, "%0d outputs were left unknown", count);
    $finish;
  end

endmodule
