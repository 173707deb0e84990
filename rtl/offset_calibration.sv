// Offset calibration search and tracking

module offset_calibration (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       track,
    input  logic       load,
    input  logic [6:0] preset,
    output logic       sign,
    output logic [5:0] code,
    output logic       done,
    output logic       cmp_en,
    output logic       chop,
    output logic       avg
);

  // The walk covers twice the comparator's offset, which stays under 8 LSB, and 16 steps of
  // one vote each still end the refinement by cycle 62
  localparam int MAX_WALK = 16;

  // 48 cycles are 2.4 us at 20 MHz, two time constants of the slowest filter (1.2 us at ss_hot)
  localparam int SETTLE_CYCLES = 48;

  // Three decisions a vote, so that one flipped by output noise is outvoted
  localparam int VOTE_LENGTH = 3;

  // Acquisition starts at 8 LSB a move, because 16 carried a quarter of the model's samples
  // into the clamp on an overshoot, and six moves still reach the 45 LSB of a 50 uA stream
  localparam int ACQ_MAX = 8;

  localparam int TEST_CYCLES = SETTLE_CYCLES + 2 * VOTE_LENGTH;

  typedef logic [$clog2(TEST_CYCLES)-1:0] timer_t;
  typedef logic [$clog2(VOTE_LENGTH)-1:0] vote_index_t;
  typedef logic [$clog2(VOTE_LENGTH+1)-1:0] vote_count_t;
  typedef logic [$clog2(MAX_WALK+1)-1:0] walk_count_t;
  typedef logic [$clog2(ACQ_MAX+1)-1:0] stride_t;

  localparam logic signed [7:0] FULL_SCALE = 8'sd63;
  localparam vote_index_t VOTE_LAST = vote_index_t'(VOTE_LENGTH - 1);
  localparam walk_count_t WALK_LAST = walk_count_t'(MAX_WALK);
  localparam stride_t STRIDE_FIRST = stride_t'(ACQ_MAX);
  localparam timer_t SETTLE_LAST = timer_t'(SETTLE_CYCLES - 1);
  localparam timer_t CHOP0_LAST = timer_t'(SETTLE_CYCLES + VOTE_LENGTH - 1);
  localparam timer_t TEST_LAST = timer_t'(TEST_CYCLES - 1);

  typedef enum logic [1:0] {
    Search,
    Refine,
    Track,
    Hold
  } phase_t;

  // Encode a signed code as sign and magnitude, clamped to full scale
  // Zero is always given as sign 0.
  function automatic logic [6:0] encode(input logic signed [7:0] value);
    if (value > 8'sd63) return {1'b1, 6'd63};
    if (value < -8'sd63) return {1'b0, 6'd63};
    if (value > 8'sd0) return {1'b1, value[5:0]};
    return {1'b0, 6'(-value)};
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
  phase_t                         phase;
  logic   [2:0]                   step;
  logic   [2:0]                   bit_index;
  logic                           chop_next;

  vote_index_t                    vote_index;
  vote_count_t                    vote_ones;

  logic                           walking;
  logic                           finishing;
  logic                           walk_up;
  walk_count_t                    walk_count;
  logic signed [7:0]              search_code;
  logic                           search_sign;
  logic   [3:0]                   offset_lsb;

  timer_t                         timer;
  logic                           vote_chop0;
  logic                           acquired;
  stride_t                        stride;
  logic                           moved;
  logic                           moved_up;
  logic   [6:0]                   before_move;
  logic                           undone;
  logic                           undone_up;
  logic   [3:0]                   owed;
  logic                           owed_up;
  logic                           pending;
  logic                           pending_up;

  assign bit_index = 3'd7 - step;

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
      Refine:  voting = !finishing;
      Track:   voting = timer > SETTLE_LAST;
      default: voting = 1'b0;
    endcase
  end

  assign vote_last = vote_index == VOTE_LAST;
  assign majority  = 2 * (int'(vote_ones) + int'(decision)) > VOTE_LENGTH;

  // Form the present code as a signed number
  logic signed [7:0] present;

  assign present = sign ? $signed({2'b00, code}) : -$signed({2'b00, code});

  // Step the refinement's walk
  logic walk_direction;
  logic walk_blocked;
  logic walk_ends;

  assign walk_direction = walking ? walk_up : majority;
  assign walk_blocked   = walk_direction ? present == FULL_SCALE : present == -FULL_SCALE;
  assign walk_ends      = walk_blocked
                        || (walking && (majority != walk_up || walk_count == WALK_LAST));

  // Place the midpoint of the two chop thresholds
  // The chop-0 threshold lies half an LSB from the search's code towards its sign, and the
  // chop-1 threshold half an LSB back from the walk's last code. Twice the midpoint and
  // twice the span between the thresholds are then integers, and the midpoint rounds half
  // away from zero.
  logic signed [7:0] twice_mid;
  logic signed [7:0] twice_span;
  logic        [7:0] twice_mid_size;
  logic        [7:0] twice_span_size;
  logic        [6:0] midpoint;

  always_comb begin
    twice_mid = search_code + present;
    if (search_sign && !walk_up) twice_mid = twice_mid + 8'sd1;
    if (!search_sign && walk_up) twice_mid = twice_mid - 8'sd1;

    twice_span = 8'sd2 * (present - search_code) - (walk_up ? 8'sd1 : -8'sd1)
               - (search_sign ? 8'sd1 : -8'sd1);

    twice_mid_size = twice_mid < 0 ? 8'(-twice_mid) : 8'(twice_mid);
    twice_span_size = twice_span < 0 ? 8'(-twice_span) : 8'(twice_span);
    midpoint = {twice_mid > 0, 6'((twice_mid_size + 8'd1) >> 1)};
  end

  // Choose the tracking move from the two votes
  // Once the code holds, a lone outside result waits for a second one the same way, so
  // that the ripple and noise of one test leave a centred code alone.
  logic                           test_end;
  logic                           outside;
  logic                           unconfirmed;
  logic                           reversal;
  stride_t                        stride_now;

  assign test_end    = timer == TEST_LAST;
  assign outside     = vote_chop0 == majority;
  assign unconfirmed = acquired && !moved && owed == 0 && !(pending && pending_up == majority);
  assign reversal    = moved && moved_up != majority;
  assign stride_now  = reversal && stride > 1 ? stride >> 1 : stride;

  // Move the code by one LSB or by the stride, clamped at full scale
  logic signed [7:0] move;
  logic        [6:0] moved_code;

  always_comb begin
    if (phase == Refine) move = walk_direction ? 8'sd1 : -8'sd1;
    else if (!outside)   move = owed_up ? 8'sd1 : -8'sd1;
    else if (majority)   move = $signed(8'(stride_now));
    else                 move = -$signed(8'(stride_now));
  end

  assign moved_code = encode(present + move);

  // Drive chop from the phase and the test timer
  always_comb begin
    case (phase)
      Search:  chop_next = step == 3'd7 && track;
      Refine:  chop_next = !finishing;
      Track:   chop_next = timer >= CHOP0_LAST && !test_end;
      default: chop_next = 1'b0;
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

  // Run the search, the refinement and the tracking loop
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      phase       <= Search;
      step        <= 3'd0;
      sign        <= 1'b0;
      code        <= 6'd0;
      done        <= 1'b0;
      cmp_en      <= 1'b1;
      avg         <= 1'b0;
      walking     <= 1'b0;
      finishing   <= 1'b0;
      walk_up     <= 1'b0;
      walk_count  <= '0;
      search_code <= '0;
      search_sign <= 1'b0;
      offset_lsb  <= '0;
      timer       <= '0;
      vote_chop0  <= 1'b0;
      acquired    <= 1'b0;
      stride      <= 1;
      moved       <= 1'b0;
      moved_up    <= 1'b0;
      before_move <= '0;
      undone      <= 1'b0;
      undone_up   <= 1'b0;
      owed        <= '0;
      owed_up     <= 1'b0;
      pending     <= 1'b0;
      pending_up  <= 1'b0;
    end else begin
      case (phase)
        Search: begin
          step <= step + 3'd1;

          // Take the host's code in place of the search
          if (step == 3'd0 && load) begin
            sign     <= preset[6] && preset[5:0] != 6'd0;
            code     <= preset[5:0];
            done     <= 1'b1;
            cmp_en   <= 1'b0;
            avg      <= track;
            acquired <= 1'b1;
            if (track) phase <= Track;
            else       phase <= Hold;
          end

          // Skip step 0, because its decision was taken while the search was still in reset
          if (step == 3'd1) begin
            sign    <= cmp;
            code[5] <= 1'b1;
          end else if (step != 3'd0) begin
            // Keep the trial bit while the output still leans the same way
            if (cmp != sign) code[bit_index] <= 1'b0;

            if (step == 3'd7) begin
              done   <= 1'b1;
              cmp_en <= track;
              if (track) phase <= Refine;
              else       phase <= Hold;
            end else begin
              code[bit_index - 3'd1] <= 1'b1;
            end
          end
        end

        Refine: begin
          // Apply the midpoint and hand over to tracking
          // This takes the cycle after the last vote, so that the midpoint's adders stay off
          // the path from cmp, and the refinement still ends by cycle 62.
          if (finishing) begin
            // Keep half the span, the comparator's offset, in whole LSB
            {sign, code} <= midpoint;
            offset_lsb   <= 4'(twice_span_size >> 2);
            stride       <= STRIDE_FIRST;
            cmp_en       <= 1'b0;
            avg          <= 1'b1;
            phase        <= Track;

          // Walk one LSB a vote until the chopped decision flips
          end else if (vote_last) begin
            if (!walking) begin
              walking     <= 1'b1;
              walk_up     <= majority;
              search_code <= present;
              search_sign <= sign;
            end

            if (walk_ends) begin
              finishing <= 1'b1;
            end else begin
              {sign, code} <= moved_code;
              walk_count   <= walk_count + 1'b1;
            end
          end
        end

        Track: begin
          timer <= test_end ? '0 : timer + 1'b1;

          if (timer == SETTLE_LAST) cmp_en <= 1'b1;
          if (timer == CHOP0_LAST) vote_chop0 <= majority;

          if (test_end) begin
            cmp_en <= 1'b0;

            // Note a lone outside result while holding
            if (outside && unconfirmed) begin
              pending    <= 1'b1;
              pending_up <= majority;

            // Move on a mean outside the dead zone, halving the stride at a reversal
            end else if (outside) begin
              {sign, code} <= moved_code;
              before_move  <= {sign, code};
              stride       <= stride_now;
              moved        <= 1'b1;
              moved_up     <= majority;
              undone       <= 1'b0;
              owed         <= '0;
              pending      <= 1'b0;

            end else begin
              pending <= 1'b0;

              // Pay the moves owed from the zone edge to its centre
              if (owed != 0) begin
                {sign, code} <= moved_code;
                owed         <= owed - 1'b1;
                moved        <= 1'b0;
                undone       <= 1'b0;

              // Undo a large step into the zone and halve it
              end else if (moved && stride > 1) begin
                {sign, code} <= before_move;
                stride       <= stride >> 1;
                undone       <= 1'b1;
                undone_up    <= moved_up;
                moved        <= 1'b0;

              // Park on the zone edge and owe the offset's LSB to its centre
              end else if (moved) begin
                owed     <= offset_lsb;
                owed_up  <= moved_up;
                acquired <= 1'b1;
                moved    <= 1'b0;

              // Park where the undone move started, which the last two tests put on the edge
              end else if (undone) begin
                owed     <= offset_lsb;
                owed_up  <= undone_up;
                stride   <= 1;
                acquired <= 1'b1;
                undone   <= 1'b0;
              end
            end
          end
        end

        default: ;
      endcase
    end
  end

endmodule
