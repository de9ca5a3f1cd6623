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
    STATE_EVALUATE,
    STATE_DONE,
    STATE_FAILED
  } state_type;

  typedef enum logic [1:0] {
    PHASE_WALK,      // short window, far below the target
    PHASE_NEAR,      // band window, within a sixteenth of the target
    PHASE_DAC
  } phase_type;

  state_type          state;
  phase_type          phase;
  logic [3:0]         wait_count;
  logic [9:0]         window_length;
  logic [9:0]         window_left;
  logic [13:0]        start_count;
  logic [13:0]        measured;
  logic [13:0]        target;
  logic signed [14:0] error;
  logic [10:0]        step;
  logic [13:0]        below_count;     // band window count of the band below
  logic               below_valid;
  logic [3:0]         other_band;
  logic [13:0]        other_count;
  logic               other_valid;
  logic [9:0]         next_dac_window;
  logic [10:0]        next_step;

  assign target        = {3'b000, window_length, 1'b0};
  assign error         = $signed({1'b0, measured}) - $signed({1'b0, target});
  assign searching_dac = phase == PHASE_DAC && state != STATE_IDLE;
  assign next_step     = step >> 1;

  // DAC WINDOWS
  // The window doubles as the step halves, from an eighth of the final window at a step of 1024.
  always_comb begin
    if (next_step[10])      next_dac_window = dac_window >> 3;
    else if (next_step[9])  next_dac_window = dac_window >> 2;
    else if (next_step[8])  next_dac_window = dac_window >> 1;
    else                    next_dac_window = dac_window;
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state         <= STATE_IDLE;
      phase         <= PHASE_WALK;
      wait_count    <= 4'd0;
      window_length <= 10'd0;
      window_left   <= 10'd0;
      start_count   <= 14'd0;
      measured      <= 14'd0;
      step          <= 11'd0;
      below_count   <= 14'd0;
      below_valid   <= 1'b0;
      other_band    <= 4'd0;
      other_count   <= 14'd0;
      other_valid   <= 1'b0;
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
          window_left <= window_length;
          state       <= STATE_WINDOW;
        end

        STATE_WINDOW: begin
          if (window_left != 10'd1) begin
            window_left <= window_left - 10'd1;
          end else begin
            measured <= edge_count - start_count;
            state    <= STATE_EVALUATE;
          end
        end

        STATE_EVALUATE: begin
          wait_count <= settle;
          state      <= STATE_SETTLE;
          case (phase)
            // WALK UPWARD FROM BAND 0
            PHASE_WALK: begin
              if (measured >= target - (target >> 4)) begin
                phase         <= PHASE_NEAR;
                window_length <= {2'b00, band_window};
                state         <= STATE_OPEN;
              end else if (band == 4'd15) begin
                state <= STATE_FAILED;
              end else begin
                band <= band + 4'd1;
              end
            end

            // FIRST BAND AT OR OVER THE TARGET, OR THE ONE BELOW IF IT IS CLOSER
            PHASE_NEAR: begin
              if (error >= 0) begin
                phase         <= PHASE_DAC;
                step          <= 11'd1024;
                window_length <= dac_window >> 3;
                if (below_valid && target - below_count < measured - target) begin
                  band        <= band - 4'd1;
                  dac         <= 12'd3072;
                  other_band  <= band;
                  other_count <= measured;
                  other_valid <= 1'b1;
                end else begin
                  dac         <= 12'd1024;
                  other_band  <= band - 4'd1;
                  other_count <= below_count;
                  other_valid <= below_valid;
                end
              end else if (band == 4'd15) begin
                state <= STATE_FAILED;
              end else begin
                below_count <= measured;
                below_valid <= 1'b1;
                band        <= band + 4'd1;
              end
            end

            // BINARY DAC SEARCH
            default: begin
              if (!step[10] && !step[9] && !step[8]
                  && (error <= $signed({13'd0, tolerance})) && (error >= -$signed({13'd0, tolerance}))) begin
                state <= STATE_DONE;
              end else if (next_step != 11'd0) begin
                step          <= next_step;
                window_length <= next_dac_window;
                if (error < 0) dac <= dac + 12'(next_step);
                else           dac <= dac - 12'(next_step);
              end else if (other_valid) begin
                // The chosen band's DAC range misses the target: try its neighbour once.
                other_valid   <= 1'b0;
                band          <= other_band;
                step          <= 11'd1024;
                window_length <= dac_window >> 3;
                dac           <= (other_count < {5'b00000, band_window, 1'b0}) ? 12'd3072 : 12'd1024;
              end else begin
                state <= STATE_FAILED;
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
