// Offset calibration search, trim and tracking

module offset_calibration (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cmp,
    input  logic        track,
    input  logic        load,
    input  logic [13:0] preset,
    output logic        sign,
    output logic [5:0]  code,
    output logic        done,
    output logic        cmp_en,
    output logic        chop,
    output logic        avg,
    output logic        trim_sign,
    output logic [5:0]  trim
);

  // Cycles are counted in rising edges from reset release. The synchroniser takes cycles 1
  // and 2, so the first edge that the state sees is cycle 3.
  localparam int FIRST_CYCLE = 3;        // first edge out of the synchroniser
  localparam int SIGN_CYCLE = 4;         // cycle 3's decision was taken in reset, so it is skipped
  localparam int DONE_CYCLE = 10;        // sign and six bits, one decision each
  localparam int TRIM_SIGN_CYCLE = 11;   // first decision under chop 1, at the search's code
  localparam int TRIM_VOTE_CYCLE = 16;   // bits 5 to 2 take one decision each, bits 1 and 0 a vote
  localparam int TRIM_LAST_CYCLE = 21;   // end of bit 0's vote
  localparam int DARK_LAST = 62;         // last dark move, so code and trim hold through cycles 63 and 64
  localparam int DARK_END = 64;          // avg rises here, after the dark offset has been read

  // Three decisions a vote, so that one flipped by noise is outvoted
  localparam int VOTE_LENGTH = 3;
  localparam int TEST_CYCLES = 2 * VOTE_LENGTH;  // a chop-0 vote, then a chop-1 vote

  // Eight steps cover 6.8 mV at the smallest LSB (0.85 mV), and a walk cut there ends by
  // cycle 45 and leaves two dark tests, which correct a noisy last vote better than more steps
  localparam int MAX_WALK = 8;

  // 48 cycles are 2.4 us at 20 MHz, two time constants of the slowest filter (1.2 us at ss_hot)
  localparam int SETTLE_CYCLES = 48;

  // 16 LSB a move reach the 45 LSB of a 50 uA stream in three moves, and the clamp guard
  // below stops an overshoot into full scale
  localparam int ACQ_STRIDE = 16;

  // Five agreeing tests of seven make a wrong-way step rare (about 6e-6 a window at 0.6 mV
  // of noise, 0.3 LSB from a code), and spread the votes over several PRBS7 periods of the
  // filter's ripple
  localparam int COUNT_NEEDED = 5;
  localparam int COUNT_WINDOW = 7;

  typedef enum logic [2:0] {
    Search,
    TrimSearch,
    Walk,
    Dark,
    Pause,
    Track,
    Hold
  } phase_t;

  typedef logic [$clog2(DARK_END+1)-1:0] cycle_t;
  typedef logic [$clog2(VOTE_LENGTH)-1:0] vote_index_t;
  typedef logic [$clog2(VOTE_LENGTH+1)-1:0] vote_count_t;
  typedef logic [$clog2(MAX_WALK+1)-1:0] walk_count_t;
  typedef logic [$clog2(SETTLE_CYCLES+TEST_CYCLES)-1:0] settle_t;
  typedef logic [$clog2(ACQ_STRIDE+1)-1:0] stride_t;
  typedef logic [$clog2(COUNT_WINDOW+1)-1:0] tally_t;

  localparam logic signed [7:0] FULL_SCALE = 8'sd63;  // sign and six bits, for code and trim
  localparam vote_index_t VOTE_LAST = vote_index_t'(VOTE_LENGTH - 1);
  localparam walk_count_t WALK_LAST = walk_count_t'(MAX_WALK - 1);
  localparam stride_t STRIDE_FIRST = stride_t'(ACQ_STRIDE);

  // A test counts for the code when its first decision is taken at least SETTLE_CYCLES after
  // the last code change. The counter is read at the test's last edge, five cycles later.
  localparam settle_t SETTLED = settle_t'(SETTLE_CYCLES + TEST_CYCLES - 1);

  // Encode a signed value as sign and magnitude, clamped to full scale
  // Zero is always given as sign 0.
  function automatic logic [6:0] encode(input logic signed [7:0] value);
    if (value > FULL_SCALE) return {1'b1, 6'd63};
    if (value < -FULL_SCALE) return {1'b0, 6'd63};
    if (value > 8'sd0) return {1'b1, value[5:0]};
    return {1'b0, 6'(-value)};
  endfunction

  function automatic logic signed [7:0] decode(input logic [6:0] word);
    return word[6] ? $signed({2'b00, word[5:0]}) : -$signed({2'b00, word[5:0]});
  endfunction

  // Synchronise the reset release
  logic [1:0] reset_sync;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_sync_n = reset_sync[1];

  // State
  phase_t      phase;
  cycle_t      cycle;
  logic        chop_next;

  vote_index_t vote_index;
  vote_count_t vote_ones;

  logic        walking;
  logic        walk_up;
  walk_count_t walk_count;

  logic        vote_chop0;
  settle_t     settle;
  stride_t     stride;
  logic        moved;
  logic        moved_up;
  tally_t      tally_tests;
  tally_t      tally_ups;
  tally_t      tally_downs;

  // Read the decision under the chop it was taken with
  // The comparator decides in the low phase under the chop registered at the previous
  // edge, which is the register's value before this edge updates it.
  logic decision;

  assign decision = cmp ^ chop;

  // Count the votes
  logic voting;
  logic vote_last;
  logic majority;

  always_comb begin
    case (phase)
      TrimSearch:         voting = cycle >= cycle_t'(TRIM_VOTE_CYCLE);
      Walk, Dark, Track:  voting = 1'b1;
      default:            voting = 1'b0;
    endcase
  end

  assign vote_last = vote_index == VOTE_LAST;
  assign majority  = 2 * (int'(vote_ones) + int'(decision)) > VOTE_LENGTH;

  // Form the present code and trim as signed numbers
  logic signed [7:0] present;
  logic signed [7:0] present_trim;

  assign present      = decode({sign, code});
  assign present_trim = decode({trim_sign, trim});

  // Size the acquisition moves
  // The stride halves first at a reversal, then until the move stays inside full scale.
  // Outside acquisition the stride is 1 and these are the one-LSB moves.
  stride_t stride_up;
  stride_t stride_down;
  logic    lands_top;
  logic    lands_bottom;

  always_comb begin
    stride_up   = moved && !moved_up && stride > 1 ? stride >> 1 : stride;
    stride_down = moved && moved_up && stride > 1 ? stride >> 1 : stride;
    for (int halving = 0; halving < $clog2(ACQ_STRIDE); halving++) begin
      if (stride_up > 1 && present + $signed({3'b000, stride_up}) >= FULL_SCALE)
        stride_up = stride_up >> 1;
      if (stride_down > 1 && present - $signed({3'b000, stride_down}) <= -FULL_SCALE)
        stride_down = stride_down >> 1;
    end
    lands_top    = present + $signed({3'b000, stride_up}) >= FULL_SCALE;
    lands_bottom = present - $signed({3'b000, stride_down}) <= -FULL_SCALE;
  end

  // Prepare every move ahead of the decision
  // cmp only selects among these, so that it stays off the adders.
  logic [6:0] code_up;
  logic [6:0] code_down;
  logic [6:0] trim_up;
  logic [6:0] trim_down;
  logic       top;
  logic       bottom;

  assign code_up   = encode(present + $signed({3'b000, stride_up}));
  assign code_down = encode(present - $signed({3'b000, stride_down}));
  assign trim_up   = encode(present_trim + 8'sd1);
  assign trim_down = encode(present_trim - 8'sd1);
  assign top       = present == FULL_SCALE;
  assign bottom    = present == -FULL_SCALE;

  // Halve the trim search's result, rounding half away from zero
  // Bit 0 comes from the last vote, so both roundings are formed and the vote picks one.
  logic [5:0] half_kept;
  logic [5:0] half_cleared;
  logic       keep_last;

  assign half_cleared = {1'b0, trim[5:1]};
  assign half_kept    = half_cleared + 6'd1;
  assign keep_last    = majority ^ trim_sign;

  // Step the walk
  logic walk_direction;
  logic walk_stops;

  assign walk_direction = walking ? walk_up : majority;
  assign walk_stops     = (walk_direction ? top : bottom) || (walking && majority != walk_up);

  // Judge a test from its two votes
  // Chop 0 below and chop 1 above mean that the comparator's own offset is positive, so a
  // disagreement steps the trim towards the chop-0 vote.
  logic       agree;
  logic       counted;
  logic       acquiring;
  logic       moves;
  logic       lands;
  logic [6:0] code_step;
  logic [6:0] trim_step;

  assign agree     = majority == vote_chop0;
  assign counted   = settle == SETTLED;
  assign acquiring = stride != 1;
  assign moves     = vote_chop0 ? !top : !bottom;
  assign lands     = vote_chop0 ? lands_top : lands_bottom;
  assign code_step = vote_chop0 ? code_up : code_down;
  assign trim_step = vote_chop0 ? trim_up : trim_down;

  // Point at the bit under trial, and see whether another dark test fits
  logic [2:0] search_bit;
  logic [2:0] trim_bit;
  logic       test_fits;

  assign search_bit = 3'(DONE_CYCLE - int'(cycle));
  assign trim_bit   = 3'(TRIM_SIGN_CYCLE + 6 - int'(cycle));
  assign test_fits  = int'(cycle) + TEST_CYCLES <= DARK_LAST;

  // Drive chop from the phase and the votes
  always_comb begin
    case (phase)
      Search:      chop_next = cycle == cycle_t'(DONE_CYCLE) && track;
      TrimSearch:  chop_next = cycle != cycle_t'(TRIM_LAST_CYCLE);
      Dark, Track: chop_next = vote_last ? !chop : chop;
      default:     chop_next = 1'b0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) chop <= 1'b0;
    else             chop <= chop_next;
  end

  // Count the decisions of each vote
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      vote_index <= '0;
      vote_ones  <= '0;
    end else if (voting) begin
      vote_index <= vote_last ? '0 : vote_index + 1'b1;
      vote_ones  <= vote_last ? '0 : vote_ones + decision;
    end
  end

  // Count the cycles of the dark sequence
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n)                     cycle <= cycle_t'(FIRST_CYCLE);
    else if (cycle != cycle_t'(DARK_END)) cycle <= cycle + 1'b1;
  end

  // Run the search, the trim, the walk, the dark tests and the tracking loop
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      phase       <= Search;
      sign        <= 1'b0;
      code        <= 6'd0;
      trim_sign   <= 1'b0;
      trim        <= 6'd0;
      done        <= 1'b0;
      cmp_en      <= 1'b1;
      avg         <= 1'b0;
      walking     <= 1'b0;
      walk_up     <= 1'b0;
      walk_count  <= '0;
      vote_chop0  <= 1'b0;
      settle      <= '0;
      stride      <= 1;
      moved       <= 1'b0;
      moved_up    <= 1'b0;
      tally_tests <= '0;
      tally_ups   <= '0;
      tally_downs <= '0;
    end else begin
      case (phase)
        Search: begin
          // Take the host's code, and with track its trim, in place of the search
          if (cycle == cycle_t'(FIRST_CYCLE) && load) begin
            sign   <= preset[6] && preset[5:0] != 6'd0;
            code   <= preset[5:0];
            done   <= 1'b1;
            cmp_en <= track;
            avg    <= track;
            if (track) begin
              trim_sign <= preset[13] && preset[12:7] != 6'd0;
              trim      <= preset[12:7];
              phase     <= Track;
            end else begin
              phase <= Hold;
            end
          end

          // Decide the sign, then keep each trial bit while the output still leans the same way
          if (cycle == cycle_t'(SIGN_CYCLE)) begin
            sign    <= cmp;
            code[5] <= 1'b1;
          end else if (cycle > cycle_t'(SIGN_CYCLE)) begin
            if (cmp != sign) code[search_bit] <= 1'b0;

            if (cycle == cycle_t'(DONE_CYCLE)) begin
              done   <= 1'b1;
              cmp_en <= track;
              if (track) phase <= TrimSearch;
              else       phase <= Hold;
            end else begin
              code[search_bit - 3'd1] <= 1'b1;
            end
          end
        end

        TrimSearch: begin
          // Take the trim's sign from chop 1 at trim zero
          // A level above the chop-1 trip asks for a higher trip, which a negative trim gives.
          if (cycle == cycle_t'(TRIM_SIGN_CYCLE)) begin
            trim_sign <= !decision;
            trim[5]   <= 1'b1;

          // Keep each trial bit while the decision still asks for more trim
          end else if (cycle < cycle_t'(TRIM_VOTE_CYCLE)) begin
            if (decision == trim_sign) trim[trim_bit] <= 1'b0;
            trim[trim_bit - 3'd1] <= 1'b1;

          // Vote on bits 1 and 0
          end else if (vote_last && cycle != cycle_t'(TRIM_LAST_CYCLE)) begin
            if (!keep_last) trim[1] <= 1'b0;
            trim[0] <= 1'b1;

          // Set the trim to half the result, where the two chop trips meet
          end else if (vote_last) begin
            trim      <= keep_last ? half_kept : half_cleared;
            trim_sign <= trim_sign && (keep_last || half_cleared != 6'd0);
            phase     <= Walk;
          end
        end

        Walk: begin
          // Walk one LSB a chop-0 vote until the vote turns, the clamp or the step limit
          if (vote_last) begin
            if (!walking) begin
              walking <= 1'b1;
              walk_up <= majority;
            end

            if (!walk_stops) begin
              {sign, code} <= walk_direction ? code_up : code_down;
              walk_count   <= walk_count + 1'b1;
            end

            if (walk_stops || walk_count == WALK_LAST) begin
              if (test_fits) begin
                phase <= Dark;
              end else begin
                cmp_en <= 1'b0;
                phase  <= Pause;
              end
            end
          end
        end

        Dark: begin
          // Move the code on agreement, step the trim on disagreement
          if (vote_last && !chop) begin
            vote_chop0 <= majority;
          end else if (vote_last) begin
            if (agree) {sign, code} <= code_step;
            else       {trim_sign, trim} <= trim_step;

            // Stop testing when the next test would end after the last dark move
            if (!test_fits) begin
              cmp_en <= 1'b0;
              phase  <= Pause;
            end
          end
        end

        Pause: begin
          // Switch to the filtered path once the dark offset has been read
          if (cycle == cycle_t'(DARK_END)) begin
            avg    <= 1'b1;
            cmp_en <= 1'b1;
            stride <= STRIDE_FIRST;
            settle <= '0;
            phase  <= Track;
          end
        end

        Track: begin
          if (settle != SETTLED) settle <= settle + 1'b1;

          if (vote_last && !chop) begin
            vote_chop0 <= majority;

          // Step the trim on every disagreement, settled or not
          end else if (vote_last && !agree) begin
            {trim_sign, trim} <= trim_step;

            // End acquisition, or count the test in the tally
            if (counted && acquiring) begin
              stride <= 1;
            end else if (counted && tally_tests == tally_t'(COUNT_WINDOW - 1)) begin
              tally_tests <= '0;
              tally_ups   <= '0;
              tally_downs <= '0;
            end else if (counted) begin
              tally_tests <= tally_tests + 1'b1;
            end

          // Move by the stride while acquiring
          // A move that would still land on full scale at stride 1 is left to the count, because
          // a test just after a large move reads the filter's lag and can overshoot into the clamp.
          end else if (vote_last && counted && acquiring) begin
            if (lands) begin
              stride <= 1;
            end else begin
              {sign, code} <= code_step;
              stride       <= vote_chop0 ? stride_up : stride_down;
              moved        <= 1'b1;
              moved_up     <= vote_chop0;
              settle       <= '0;
            end

          // Move one LSB on a count of agreeing tests
          end else if (vote_last && counted) begin
            if ((vote_chop0 ? tally_ups : tally_downs) == tally_t'(COUNT_NEEDED - 1)) begin
              {sign, code} <= code_step;
              if (moves) settle <= '0;
              tally_tests <= '0;
              tally_ups   <= '0;
              tally_downs <= '0;
            end else if (tally_tests == tally_t'(COUNT_WINDOW - 1)) begin
              tally_tests <= '0;
              tally_ups   <= '0;
              tally_downs <= '0;
            end else begin
              tally_tests <= tally_tests + 1'b1;
              if (vote_chop0) tally_ups <= tally_ups + 1'b1;
              else            tally_downs <= tally_downs + 1'b1;
            end
          end
        end

        default: ;
      endcase
    end
  end

endmodule
