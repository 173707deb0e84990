// Offset calibration reset test

`timescale 1ns / 1ps

module offset_calibration_reset_test;

  localparam int Cases = 4;
  localparam int ResetCycles = 4;
  localparam int ReleasedCycles = 12;
  localparam int TrackingCycles = 400;
  localparam int RestartCycles = 90;
  localparam int Outputs = 18;
  localparam int FirstDecision = 4;

  // Preset code plus 22 and trim minus 9 for the loaded case
  localparam logic [13:0] Preset = {1'b0, 6'd9, 1'b1, 6'd22};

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
    logic       chop;
    logic       avg;
    logic       trim_sign;
    logic [5:0] trim;
    logic       load;

    assign load = index == 3;

    offset_calibration calibration (
        .clk      (clk),
        .rst_n    (rst_n),
        .cmp      (cmp[index]),
        .track    (1'b1),
        .load     (load),
        .preset   (Preset),
        .sign     (sign),
        .code     (code),
        .done     (done),
        .cmp_en   (cmp_en),
        .chop     (chop),
        .avg      (avg),
        .trim_sign(trim_sign),
        .trim     (trim)
    );

    assign outputs[index] = {trim_sign, trim, avg, chop, cmp_en, done, sign, code};
  end

  // Name the cases, each tracking after its own search or load from power-up
  // The last two drive cmp unknown through each reset and until the falling edge before the
  // logic reads its first decision in cycle 4, as a comparator that has not yet decided
  // would. The fourth loads a code and trim, and tracking's tests read cmp from cycle 4 too.
  // Every output must stay known, because the logic takes no decision before then.
  function automatic string case_name(int index);
    if (index == 0) return "cmp low";
    if (index == 1) return "cmp high";
    if (index == 2) return "cmp unknown until the first decision";
    return "loaded, cmp unknown until the first decision";
  endfunction

  function automatic string output_name(int position);
    if (position < 6) return $sformatf("code[%0d]", position);
    if (position == 6) return "sign";
    if (position == 7) return "done";
    if (position == 8) return "cmp_en";
    if (position == 9) return "chop";
    if (position == 10) return "avg";
    if (position < 17) return $sformatf("trim[%0d]", position - 11);
    return "trim_sign";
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

  // Let the last two comparators decide from the falling edge before their first decision
  for (genvar late = 2; late < Cases; late++) begin : decide
    always @(negedge clk) begin
      if (rst_n === 1'b1 && released_cycle >= FirstDecision - 1) cmp[late] <= cmp[late] !== 1'b1;
    end
  end

  // Hold reset with the clock running, then release it in the low half and follow
  task automatic reset_and_follow(string phase, int cycles);
    for (int cycle = 1; cycle <= ResetCycles; cycle++) begin
      @(posedge clk);
      #1 check_outputs({phase, " reset"}, cycle);
    end

    @(negedge clk);
    #10 rst_n = 1'b1;
    $display("reset test: %s released at %0t", phase, $realtime);
    for (int cycle = 1; cycle <= cycles; cycle++) begin
      @(posedge clk);
      released_cycle = cycle;
      #1 check_outputs(phase, cycle);
    end
  endtask

  initial begin
    int count;

    $timeformat(-9, 0, " ns", 0);
    cmp = {1'bx, 1'bx, 1'b1, 1'b0};
    for (int index = 0; index < Cases; index++) unknown[index] = '0;

    // Apply reset from power-up
    $display("reset test: applying reset");
    #10 rst_n = 1'b0;
    reset_and_follow("power-up", ReleasedCycles + TrackingCycles);

    // Reset in the middle of tracking, in the high half
    #10 rst_n = 1'b0;
    released_cycle = 0;
    cmp[2] = 1'bx;
    cmp[3] = 1'bx;
    $display("reset test: reset while tracking at %0t", $realtime);
    #1 check_outputs("tracking reset", 0);
    reset_and_follow("restart", RestartCycles);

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
