// Wake-up sequencer: bias, calibration, band and DAC search, frequency and phase lock, sweep, run and idle.
module sequencer (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        command_start,
  input  logic        command_idle,
  input  logic        command_wake,
  input  logic [55:0] timeouts,              // steps 1 to 7 from bit 0, units of 128 cycles
  input  logic [9:0]  bias_settle,
  input  logic [3:0]  lock_count,
  input  logic [11:0] gains,                 // frequency, integral, proportional shifts from bit 8 down
  input  logic [13:0] edge_count,
  output logic        calibration_run,
  output logic        calibration_next,      // bias from a start: calibration follows
  input  logic        calibration_done,
  input  logic [5:0]  calibration_failed,
  output logic        search_run,
  input  logic        search_dac,
  input  logic        search_done,
  input  logic        search_failed,
  output logic        detector_run,
  output logic        detector_check_phase,
  input  logic        window_done,
  input  logic        window_good,
  output logic        sweep_run,
  input  logic        sweep_done,
  output logic        settings_start,
  input  logic        settings_busy,
  input  logic        settings_done,
  output logic [1:0]  settings_mode,
  output logic        settings_load,
  output logic [11:0] settings_gains,
  output logic        clear_errors,
  output logic        power_down,
  output logic        rx_reset_n,
  output logic        squelch,
  output logic        loop_select,
  output logic        channels_clear,
  output logic        locked,
  output logic [3:0]  step,
  output logic [5:0]  failed_comparators,
  output logic        failed_calibration,
  output logic        failed_search,
  output logic        timed_out,
  output logic [3:0]  timeout_step
);

  localparam logic [3:0] STEP_OFF         = 4'd0;
  localparam logic [3:0] STEP_BIAS        = 4'd1;
  localparam logic [3:0] STEP_CALIBRATION = 4'd2;
  localparam logic [3:0] STEP_BAND        = 4'd3;
  localparam logic [3:0] STEP_DAC         = 4'd4;
  localparam logic [3:0] STEP_FREQUENCY   = 4'd5;
  localparam logic [3:0] STEP_PHASE       = 4'd6;
  localparam logic [3:0] STEP_SWEEP       = 4'd7;
  localparam logic [3:0] STEP_RUN         = 4'd8;
  localparam logic [3:0] STEP_IDLE        = 4'd9;
  localparam logic [3:0] STEP_FAILED      = 4'd10;

  localparam logic [1:0] MODE_HOLD      = 2'd0;
  localparam logic [1:0] MODE_FREQUENCY = 2'd1;
  localparam logic [1:0] MODE_PHASE     = 2'd2;
  localparam logic [1:0] MODE_PULL_IN   = 2'd3;

  localparam logic [3:0] CLOCK_CHECK_CYCLES = 4'd8;
  localparam logic [4:0] CLOCK_CHECK_EDGES  = 5'd4;
  localparam logic [2:0] LOSS_WINDOWS       = 3'd4;
  // Phase lock goes back to frequency lock after this many failed lock windows in a row (the
  // architecture's 2 us of phase lock), at most FALLBACK_LIMIT times an acquisition.
  localparam logic [3:0] PHASE_WINDOWS      = 4'd8;
  localparam logic [1:0] FALLBACK_LIMIT     = 2'd3;

  logic [2:0]  stage;              // position within a step
  logic        codes_kept;         // after idle or a loss of lock: no calibration, search or sweep
  logic        loading;            // frequency lock after a search loads the integrator
  logic [9:0]  wait_count;
  logic [13:0] clock_check_start;
  logic [13:0] clock_check_edges;
  logic [3:0]  good_windows;
  logic [3:0]  bad_windows;
  logic [1:0]  fallbacks;          // phase lock back to frequency lock, this acquisition
  logic [3:0]  step_previous;
  logic [6:0]  prescaler;
  logic [7:0]  elapsed;
  logic [7:0]  timeout;
  logic        timed_step;

  assign timeout           = timeouts[8*(step[2:0]-3'd1) +: 8];
  assign timed_step        = step >= STEP_BIAS && step <= STEP_SWEEP;
  assign clock_check_edges = edge_count - clock_check_start;

  // OUTPUTS OF THE STEP
  assign channels_clear   = step == STEP_OFF || step == STEP_FAILED;
  assign calibration_run  = step == STEP_CALIBRATION;
  assign calibration_next = step == STEP_BIAS && !codes_kept;
  assign search_run       = step == STEP_BAND || step == STEP_DAC;
  assign sweep_run        = step == STEP_SWEEP;
  assign detector_run     = (step == STEP_FREQUENCY || step == STEP_PHASE || step == STEP_RUN) && stage == 3'd2;
  assign detector_check_phase = step != STEP_FREQUENCY;

  // Registered because rx_reset_n also resets the clk250 domain asynchronously.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      power_down <= 1'b1;
      rx_reset_n <= 1'b0;
    end else begin
      power_down <= step == STEP_OFF || step == STEP_IDLE || step == STEP_FAILED;
      rx_reset_n <= !(step == STEP_OFF || step == STEP_FAILED);
    end
  end

  // TIME-OUT
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      step_previous <= STEP_OFF;
      prescaler     <= 7'd0;
      elapsed       <= 8'd0;
    end else begin
      step_previous <= step;
      if (step != step_previous) begin
        prescaler <= 7'd0;
        elapsed   <= 8'd0;
      end else begin
        prescaler <= prescaler + 7'd1;
        if (prescaler == 7'd127 && elapsed != 8'hFF) elapsed <= elapsed + 8'd1;
      end
    end
  end

  // STEPS
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      step               <= STEP_OFF;
      stage              <= 3'd0;
      codes_kept         <= 1'b0;
      loading            <= 1'b0;
      wait_count         <= 10'd0;
      clock_check_start  <= 14'd0;
      good_windows       <= 4'd0;
      bad_windows        <= 4'd0;
      fallbacks          <= 2'd0;
      settings_start     <= 1'b0;
      settings_mode      <= MODE_HOLD;
      settings_load      <= 1'b0;
      settings_gains     <= 12'd0;
      clear_errors       <= 1'b0;
      squelch            <= 1'b1;
      loop_select        <= 1'b0;
      locked             <= 1'b0;
      failed_comparators <= 6'd0;
      failed_calibration <= 1'b0;
      failed_search      <= 1'b0;
      timed_out          <= 1'b0;
      timeout_step       <= 4'd0;
    end else begin
      settings_start <= 1'b0;
      clear_errors   <= 1'b0;

      if (timed_step && step == step_previous && elapsed >= timeout) begin
        timed_out    <= 1'b1;
        timeout_step <= step;
        locked       <= 1'b0;
        loop_select  <= 1'b0;
        step         <= STEP_FAILED;
      end else begin
        case (step)
          STEP_OFF, STEP_FAILED: begin
            locked      <= 1'b0;
            loop_select <= 1'b0;
            squelch     <= 1'b1;
            if (command_start) begin
              failed_comparators <= 6'd0;
              failed_calibration <= 1'b0;
              failed_search      <= 1'b0;
              timed_out          <= 1'b0;
              timeout_step       <= 4'd0;
              codes_kept         <= 1'b0;
              fallbacks          <= 2'd0;
              stage              <= 3'd0;
              wait_count         <= bias_settle;
              step               <= STEP_BIAS;
            end
          end

          // BIAS SETTLE, THEN CLK250 MUST RUN
          STEP_BIAS: begin
            case (stage)
              3'd0: begin
                if (wait_count != 10'd0) begin
                  wait_count <= wait_count - 10'd1;
                end else begin
                  clock_check_start <= edge_count;
                  wait_count        <= {6'd0, CLOCK_CHECK_CYCLES};
                  stage             <= 3'd1;
                end
              end
              default: begin
                if (wait_count != 10'd0) begin
                  wait_count <= wait_count - 10'd1;
                end else if (clock_check_edges >= {9'd0, CLOCK_CHECK_EDGES}) begin
                  stage <= 3'd0;
                  step  <= codes_kept ? STEP_PHASE : STEP_CALIBRATION;
                end else begin
                  clock_check_start <= edge_count;
                  wait_count        <= {6'd0, CLOCK_CHECK_CYCLES};
                end
              end
            endcase
          end

          STEP_CALIBRATION: begin
            if (calibration_done) begin
              if (calibration_failed != 6'd0) begin
                failed_comparators <= calibration_failed;
                failed_calibration <= 1'b1;
                step               <= STEP_FAILED;
              end else begin
                squelch <= 1'b0;
                step    <= STEP_BAND;
              end
            end
          end

          STEP_BAND, STEP_DAC: begin
            if (search_failed) begin
              failed_search <= 1'b1;
              step          <= STEP_FAILED;
            end else if (search_done) begin
              loading <= 1'b1;
              stage   <= 3'd0;
              step    <= STEP_FREQUENCY;
            end else begin
              step <= search_dac ? STEP_DAC : STEP_BAND;
            end
          end

          // FREQUENCY, PHASE AND RUN: SETTINGS TO THE LOOP FILTER, THEN WINDOWS
          STEP_FREQUENCY, STEP_PHASE, STEP_RUN: begin
            case (stage)
              3'd0: begin
                if (!settings_busy) begin
                  settings_start <= 1'b1;
                  settings_mode  <= (step == STEP_FREQUENCY) ? MODE_FREQUENCY : MODE_PHASE;
                  settings_load  <= step == STEP_FREQUENCY && loading;
                  settings_gains <= gains;
                  stage          <= 3'd1;
                end
              end
              3'd1: begin
                if (settings_done) begin
                  loading      <= 1'b0;
                  loop_select  <= 1'b1;
                  good_windows <= 4'd0;
                  bad_windows  <= 4'd0;
                  stage        <= 3'd2;
                end
              end
              3'd2: begin
                if (step == STEP_RUN && command_idle) begin
                  stage <= 3'd3;
                end else if (step == STEP_RUN && gains != settings_gains) begin
                  stage <= 3'd0;
                end else if (window_done) begin
                  if (step == STEP_FREQUENCY) begin
                    if (window_good) begin
                      stage <= 3'd0;
                      step  <= STEP_PHASE;
                    end
                  end else if (step == STEP_PHASE) begin
                    if (!window_good) begin
                      // A frequency window can pass by chance with few decisions kept, far from
                      // the data's rate, where the PD alone never pulls in.
                      good_windows <= 4'd0;
                      if (bad_windows + 4'd1 >= PHASE_WINDOWS && fallbacks != FALLBACK_LIMIT) begin
                        fallbacks <= fallbacks + 2'd1;
                        stage     <= 3'd0;
                        step      <= STEP_FREQUENCY;
                      end else if (bad_windows != 4'hF) begin
                        bad_windows <= bad_windows + 4'd1;
                      end
                    end else if (good_windows + 4'd1 >= lock_count) begin
                      locked <= 1'b1;
                      stage  <= 3'd0;
                      step   <= codes_kept ? STEP_RUN : STEP_SWEEP;
                    end else begin
                      bad_windows  <= 4'd0;
                      good_windows <= good_windows + 4'd1;
                    end
                  end else begin
                    // Lock lost in run: back to frequency lock with the integrator kept.
                    if (window_good) begin
                      bad_windows <= 4'd0;
                    end else if (bad_windows + 4'd1 >= {1'b0, LOSS_WINDOWS}) begin
                      locked     <= 1'b0;
                      codes_kept <= 1'b1;
                      fallbacks  <= 2'd0;
                      stage  <= 3'd0;
                      step   <= STEP_FREQUENCY;
                    end else begin
                      bad_windows <= bad_windows + 4'd1;
                    end
                  end
                end
              end
              3'd3: begin
                if (!settings_busy) begin
                  settings_start <= 1'b1;
                  settings_mode  <= MODE_HOLD;
                  settings_load  <= 1'b0;
                  stage          <= 3'd4;
                end
              end
              default: begin
                if (settings_done) begin
                  locked <= 1'b0;
                  stage  <= 3'd0;
                  step   <= STEP_IDLE;
                end
              end
            endcase
          end

          STEP_SWEEP: begin
            if (sweep_done) begin
              clear_errors <= 1'b1;
              stage        <= 3'd0;
              step         <= STEP_RUN;
            end
          end

          STEP_IDLE: begin
            if (command_wake) begin
              // The phase is pulled in by the proportional path alone while the bias settles, so
              // that the lock windows start near lock with no integrator wound up by the pull-in.
              // Held, the integrator keeps its code whatever the unsettled decisions say.
              settings_start <= 1'b1;
              settings_mode  <= MODE_PULL_IN;
              settings_load  <= 1'b0;
              settings_gains <= gains;
              codes_kept     <= 1'b1;
              fallbacks      <= 2'd0;
              stage          <= 3'd0;
              wait_count     <= bias_settle;
              step           <= STEP_BIAS;
            end
          end

          default: step <= STEP_FAILED;
        endcase
      end
    end
  end

endmodule
