// Boost and interpolator sweep scored by the PRBS checker's errors.
module equaliser_sweep (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        run,
  input  logic [3:0]  settle,
  output logic        window_start,
  input  logic        window_busy,
  input  logic        window_done,
  input  logic [15:0] window_errors,
  output logic [2:0]  boost,
  output logic [3:0]  pi_code,
  output logic        done
);

  typedef enum logic [2:0] {
    STATE_IDLE,
    STATE_SETTLE,
    STATE_COUNT,
    STATE_WAIT,
    STATE_SCORE,
    STATE_FINISH,
    STATE_DONE
  } state_type;

  state_type   state;
  logic [3:0]  wait_count;
  logic [15:0] errors;
  logic [15:0] fewest_errors;
  logic [2:0]  fewest_boost;
  logic [3:0]  fewest_pi;
  logic [3:0]  run_start;          // current run of error-free codes at this boost
  logic [4:0]  run_length;
  logic [3:0]  boost_start;        // longest run at this boost
  logic [4:0]  boost_length;
  logic [4:0]  best_length;        // longest run over the boosts so far
  logic [2:0]  best_boost;
  logic [3:0]  best_pi;
  logic        error_free;
  logic [4:0]  length_now;
  logic [3:0]  start_now;
  logic        longer;
  logic [4:0]  boost_length_now;
  logic [3:0]  boost_start_now;

  // ERROR-FREE RUNS
  assign error_free       = errors == 16'd0;
  assign length_now       = error_free ? run_length + 5'd1 : 5'd0;
  assign start_now        = (error_free && run_length == 5'd0) ? pi_code : run_start;
  assign longer           = error_free && length_now > boost_length;
  assign boost_length_now = longer ? length_now : boost_length;
  assign boost_start_now  = longer ? start_now : boost_start;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state         <= STATE_IDLE;
      wait_count    <= 4'd0;
      errors        <= 16'd0;
      fewest_errors <= 16'hFFFF;
      fewest_boost  <= 3'd0;
      fewest_pi     <= 4'd0;
      run_start     <= 4'd0;
      run_length    <= 5'd0;
      boost_start   <= 4'd0;
      boost_length  <= 5'd0;
      best_length   <= 5'd0;
      best_boost    <= 3'd0;
      best_pi       <= 4'd0;
      boost         <= 3'd0;
      pi_code       <= 4'd8;
      window_start  <= 1'b0;
      done          <= 1'b0;
    end else begin
      window_start <= 1'b0;
      if (!run) begin
        state <= STATE_IDLE;
      end else begin
        case (state)
          STATE_IDLE: begin
            boost         <= 3'd0;
            pi_code       <= 4'd0;
            fewest_errors <= 16'hFFFF;
            run_length    <= 5'd0;
            boost_length  <= 5'd0;
            best_length   <= 5'd0;
            done          <= 1'b0;
            wait_count    <= settle;
            state         <= STATE_SETTLE;
          end

          STATE_SETTLE: begin
            if (wait_count != 4'd0) wait_count <= wait_count - 4'd1;
            else if (!window_busy)  state <= STATE_COUNT;
          end

          STATE_COUNT: begin
            window_start <= 1'b1;
            state        <= STATE_WAIT;
          end

          STATE_WAIT: begin
            if (window_done) begin
              errors <= window_errors;
              state  <= STATE_SCORE;
            end
          end

          // FEWEST ERRORS, TIES TO THE MIDDLE OF THE LONGEST ERROR-FREE RUN
          STATE_SCORE: begin
            if (errors < fewest_errors) begin
              fewest_errors <= errors;
              fewest_boost  <= boost;
              fewest_pi     <= pi_code;
            end
            run_length <= length_now;
            run_start  <= start_now;
            wait_count <= settle;
            state      <= STATE_SETTLE;
            if (pi_code != 4'd15) begin
              boost_length <= boost_length_now;
              boost_start  <= boost_start_now;
              pi_code      <= pi_code + 4'd1;
            end else begin
              if (boost_length_now > best_length) begin
                best_length <= boost_length_now;
                best_boost  <= boost;
                best_pi     <= boost_start_now + 4'(boost_length_now >> 1);
              end
              run_length   <= 5'd0;
              boost_length <= 5'd0;
              pi_code      <= 4'd0;
              if (boost != 3'd7) boost <= boost + 3'd1;
              else               state <= STATE_FINISH;
            end
          end

          STATE_FINISH: begin
            if (best_length != 5'd0) begin
              boost   <= best_boost;
              pi_code <= best_pi;
            end else begin
              boost   <= fewest_boost;
              pi_code <= fewest_pi;
            end
            state <= STATE_DONE;
          end

          STATE_DONE: done <= 1'b1;

          default: state <= STATE_IDLE;
        endcase
      end
    end
  end

endmodule
