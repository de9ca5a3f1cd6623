// Band walk and binary DAC search that bring clk250 to twice the clk_ref frequency.
module frequency_search (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        run,
  input  logic [3:0]  settle,
  input  logic [7:0]  walk_window,
  input  logic [7:0]  band_window,
  input  logic [9:0]  dac_window,
  input  logic [1:0]  tolerance,
  input  logic [13:0] edge_count,
  output logic [3:0]  band,
  output logic [11:0] dac,
  output logic        searching_dac,
  output logic        done,
  output logic        failed,
  output logic [3:0]  band_highest
);

  typedef enum logic [2:0] {
    STATE_IDLE,
    STATE_SETTLE,
    STATE_OPEN,
    STATE_WINDOW,
    STATE_DONE,
    STATE_FAILED
  } state_type;

  typedef enum logic [1:0] {
    PHASE_WALK,      // short window, far below the target
    PHASE_NEAR,      // band window, within a sixteenth of the target
    PHASE_DAC
  } phase_type;

  // The DAC search ends after the decision at this step, on the middle of the codes left: within
  // half of it of the rate, 1920 ppm at the architecture's largest DAC step of 60 ppm.
  localparam logic [10:0] LAST_STEP = 11'd64;

  state_type          state;
  phase_type          phase;
  logic [3:0]         wait_count;
  logic [9:0]         window_length;
  logic [9:0]         elapsed;
  logic [13:0]        start_count;
  logic [10:0]        step;
  logic [13:0]        below_count;     // band window count of the band below
  logic               below_valid;
  logic [3:0]         other_band;
  logic [11:0]        other_dac;
  logic               other_valid;
  logic               slow_seen;       // a code known below the rate bounds the DAC search
  logic               fast_seen;       // a code known above it

  // LIVE COUNT
  // Over span cycles a clock of rate r edges a cycle gives floor(r span) or one more, so a count
  // over twice the span is fast for certain and one under it slow for certain.
  logic [10:0]        span;
  logic [13:0]        live;
  logic signed [15:0] live_error;      // live - 2 span, edges
  logic [13:0]        target;
  logic signed [15:0] below_distance;
  logic signed [15:0] tolerance_edges;
  logic [17:0]        live_sixteenths;
  logic [17:0]        walk_sixteenths;
  logic               window_end;
  logic               walk_far;        // rate certainly under 15/16 of the target
  logic               walk_near;       // rate certainly over it
  logic               near_over;       // certainly at the target or over
  logic               near_farther;    // certainly farther over than the band below is under
  logic               dac_fast;
  logic               dac_slow;
  logic [10:0]        next_step;

  assign span            = {1'b0, elapsed} + 11'd1;
  assign live            = edge_count - start_count;
  assign live_error      = $signed({2'b00, live}) - $signed({4'b0000, span, 1'b0});
  assign target          = {3'b000, window_length, 1'b0};
  assign below_distance  = $signed({2'b00, target}) - $signed({2'b00, below_count});
  assign tolerance_edges = $signed({14'd0, tolerance});
  assign live_sixteenths = {1'b0, live, 3'b000} + 18'd8;                  // 8 (live + 1)
  assign walk_sixteenths = {3'b000, span, 4'b0000} - {7'd0, span};  // 15 span
  assign window_end      = span == {1'b0, window_length};
  assign walk_far        = live_sixteenths < walk_sixteenths;
  assign walk_near       = {1'b0, live, 3'b000} >= walk_sixteenths + 18'd8;
  assign near_over       = live_error > 0;
  assign near_farther    = live_error > below_distance;
  assign dac_fast        = live_error > tolerance_edges;
  assign dac_slow        = live_error < -tolerance_edges;
  assign searching_dac   = phase == PHASE_DAC && state != STATE_IDLE;
  assign next_step       = step >> 1;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state         <= STATE_IDLE;
      phase         <= PHASE_WALK;
      wait_count    <= 4'd0;
      window_length <= 10'd0;
      elapsed       <= 10'd0;
      start_count   <= 14'd0;
      step          <= 11'd0;
      below_count   <= 14'd0;
      below_valid   <= 1'b0;
      other_band    <= 4'd0;
      other_dac     <= 12'd0;
      other_valid   <= 1'b0;
      slow_seen     <= 1'b0;
      fast_seen     <= 1'b0;
      band          <= 4'd0;
      dac           <= 12'd2048;
      done          <= 1'b0;
      failed        <= 1'b0;
      band_highest  <= 4'd0;
    end else if (!run) begin
      state <= STATE_IDLE;
    end else begin
      if (band > band_highest) band_highest <= band;
      case (state)
        STATE_IDLE: begin
          phase         <= PHASE_WALK;
          band          <= 4'd0;
          dac           <= 12'd2048;
          band_highest  <= 4'd0;
          below_valid   <= 1'b0;
          other_valid   <= 1'b0;
          done          <= 1'b0;
          failed        <= 1'b0;
          window_length <= {2'b00, walk_window};
          wait_count    <= settle;
          state         <= STATE_SETTLE;
        end

        STATE_SETTLE: begin
          if (wait_count != 4'd0) wait_count <= wait_count - 4'd1;
          else                    state <= STATE_OPEN;
        end

        STATE_OPEN: begin
          start_count <= edge_count;
          elapsed     <= 10'd0;
          state       <= STATE_WINDOW;
        end

        // EVERY WINDOW STOPS AS SOON AS ITS COUNT DECIDES
        STATE_WINDOW: begin
          elapsed    <= elapsed + 10'd1;
          wait_count <= settle;
          case (phase)
            // WALK UPWARD FROM BAND 0
            PHASE_WALK: begin
              if (walk_near || (window_end && live >= target - (target >> 4))) begin
                phase         <= PHASE_NEAR;
                window_length <= {2'b00, band_window};
                state         <= STATE_OPEN;
              end else if (walk_far || window_end) begin
                if (band == 4'd15) begin
                  state <= STATE_FAILED;
                end else begin
                  band  <= band + 4'd1;
                  state <= STATE_SETTLE;
                end
              end
            end

            // FIRST BAND AT OR OVER THE TARGET, OR THE ONE BELOW IF IT IS CLOSER
            // The band at or over it stops early once it is certainly over and farther than the
            // band below is under; the others run the whole band window for their counts.
            PHASE_NEAR: begin
              if ((near_over && (!below_valid || near_farther)) || (window_end && live_error >= 0)) begin
                phase         <= PHASE_DAC;
                step          <= 11'd1024;
                window_length <= dac_window;
                state         <= STATE_SETTLE;
                slow_seen     <= 1'b0;
                fast_seen     <= 1'b0;
                if (below_valid && below_distance < live_error) begin
                  // the band below, from the upper half of its DAC range
                  band        <= band - 4'd1;
                  dac         <= 12'd3072;
                  slow_seen   <= 1'b1;
                  other_band  <= band;
                  other_dac   <= 12'd1024;
                  other_valid <= 1'b1;
                end else begin
                  // this band, from the lower half when it is over the target, else from the middle
                  dac         <= (live_error > 0) ? 12'd1024 : 12'd2048;
                  fast_seen   <= live_error > 0;
                  other_band  <= band - 4'd1;
                  other_dac   <= 12'd3072;
                  other_valid <= below_valid;
                end
              end else if (window_end) begin
                if (band == 4'd15) begin
                  state <= STATE_FAILED;
                end else begin
                  below_count <= live;
                  below_valid <= 1'b1;
                  band        <= band + 4'd1;
                  state       <= STATE_SETTLE;
                end
              end
            end

            // BINARY DAC SEARCH
            // Each decision is certain, so the rate stays between the codes tried on either side.
            // A window that ends undecided is within the tolerance: the search ends there.
            default: begin
              if (dac_fast || dac_slow) begin
                if (dac_slow) begin
                  slow_seen <= 1'b1;
                  dac       <= dac + 12'(next_step);
                end else begin
                  fast_seen <= 1'b1;
                  dac       <= dac - 12'(next_step);
                end
                step  <= next_step;
                state <= STATE_SETTLE;
                if (step == LAST_STEP) begin
                  if ((slow_seen || dac_slow) && (fast_seen || dac_fast)) begin
                    state <= STATE_DONE;
                  end else if (other_valid) begin
                    // The rate may lie past this band's end: try its neighbour once.
                    other_valid <= 1'b0;
                    band        <= other_band;
                    dac         <= other_dac;
                    step        <= 11'd1024;
                    slow_seen   <= other_dac == 12'd3072;
                    fast_seen   <= other_dac == 12'd1024;
                  end else begin
                    state <= STATE_FAILED;
                  end
                end
              end else if (window_end) begin
                state <= STATE_DONE;
              end
            end
          endcase
        end

        STATE_DONE:   done   <= 1'b1;
        STATE_FAILED: failed <= 1'b1;
        default:      state  <= STATE_IDLE;
      endcase
    end
  end

endmodule
