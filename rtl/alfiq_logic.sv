// ALFIQ receiver logic: word path, PD/FD loop, wake-up sequencer and registers.
module alfiq_logic #(
  parameter bit POLARITY = 1'b0
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        clk250,
  input  logic [39:0] rx_data,
  input  logic        cmp_ah,
  input  logic        cmp_al,
  input  logic        cmp_bh,
  input  logic        cmp_bl,
  input  logic        cmp_d,
  input  logic        cmp_s,
  output logic        pd,
  output logic        rx_rstn,
  output logic [2:0]  boost,
  output logic        squelch,
  output logic [3:0]  band,
  output logic [11:0] dac,
  output logic [3:0]  pi_code,
  output logic [2:0]  vref_code,
  output logic [4:0]  trim_ah,
  output logic [4:0]  trim_al,
  output logic [4:0]  trim_bh,
  output logic [4:0]  trim_bl,
  output logic [4:0]  trim_d,
  output logic [4:0]  trim_s,
  output logic        clk_word,
  output logic [79:0] word,
  output logic        locked,
  input  logic        reg_en,
  input  logic        reg_we,
  input  logic [4:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata
);

  // RESETS
  logic reference_reset_n;
  logic control_reset_n;
  logic word_reset_n;
  logic command_soft_reset;
  logic rx_reset_n;

  reset_synchroniser reference_reset (
    .clock (clk_ref), .reset_n (rst_n), .synchronised_n (reference_reset_n)
  );

  // Soft reset clears everything but the registers.
  reset_synchroniser control_reset (
    .clock (clk_ref), .reset_n (rst_n && !command_soft_reset), .synchronised_n (control_reset_n)
  );

  // The clk250 domain is held in reset with demux15; clk250 does not run then.
  reset_synchroniser word_reset (
    .clock (clk250), .reset_n (rst_n && rx_rstn), .synchronised_n (word_reset_n)
  );

  // SEQUENCER SIGNALS
  logic        channels_clear;
  logic        calibration_run;
  logic        calibration_next;
  logic        calibration_done;
  logic [5:0]  calibration_failed;
  logic [2:0]  calibration_vref;
  logic [4:0]  calibration_trim [6];
  logic        calibration_searching;
  logic        search_run;
  logic        searching_dac;
  logic        search_done;
  logic        search_failed;
  logic [3:0]  search_band;
  logic [3:0]  band_highest;
  logic        detector_run;
  logic        detector_check_phase;
  logic        detector_window_done;
  logic        detector_window_good;
  logic        sweep_run;
  logic        sweep_done;
  logic [2:0]  sweep_boost;
  logic [3:0]  sweep_pi;
  logic        power_down;
  logic        squelch_step;
  logic        loop_select;
  logic        locked_step;
  logic [3:0]  step;
  logic [5:0]  failed_comparators;
  logic        failed_calibration;
  logic        failed_search;
  logic        timed_out;
  logic [3:0]  timeout_step;

  // REGISTERS
  logic        command_start;
  logic        command_idle;
  logic        command_wake;
  logic        command_clear_errors;
  logic [10:0] override_enable;
  logic [2:0]  override_boost;
  logic [3:0]  override_band;
  logic [3:0]  override_pi;
  logic [2:0]  override_vref;
  logic [11:0] override_dac;
  logic [4:0]  override_trim [6];
  logic [55:0] timeouts;
  logic [9:0]  bias_settle;
  logic [3:0]  code_settle;
  logic [3:0]  calibration_length;
  logic [7:0]  walk_window;
  logic [7:0]  band_window;
  logic [9:0]  dac_window;
  logic [1:0]  tolerance;
  logic [7:0]  frequency_window;
  logic [3:0]  frequency_threshold;
  logic [3:0]  lock_count;
  logic [7:0]  lock_window;
  logic [7:0]  phase_threshold;
  logic [3:0]  proportional_gain;
  logic [3:0]  integral_gain;
  logic [3:0]  frequency_gain;
  logic [2:0]  run_vref;
  logic [7:0]  sweep_window;
  logic [7:0]  quadrant_threshold;
  logic [31:0] status;
  logic [31:0] error_count;
  logic [31:0] search_result;
  logic [31:0] trims_a;
  logic [31:0] trims_b;
  logic [31:0] codes;

  registers register_file (
    .clock                (clk_ref),
    .reset_n              (reference_reset_n),
    .enable               (reg_en),
    .write                (reg_we),
    .address              (reg_addr),
    .write_data           (reg_wdata),
    .read_data            (reg_rdata),
    .command_start        (command_start),
    .command_idle         (command_idle),
    .command_wake         (command_wake),
    .command_soft_reset   (command_soft_reset),
    .command_clear_errors (command_clear_errors),
    .override_enable      (override_enable),
    .override_boost       (override_boost),
    .override_band        (override_band),
    .override_pi          (override_pi),
    .override_vref        (override_vref),
    .override_dac         (override_dac),
    .override_trim        (override_trim),
    .timeouts             (timeouts),
    .bias_settle          (bias_settle),
    .code_settle          (code_settle),
    .calibration_length   (calibration_length),
    .walk_window          (walk_window),
    .band_window          (band_window),
    .dac_window           (dac_window),
    .tolerance            (tolerance),
    .frequency_window     (frequency_window),
    .frequency_threshold  (frequency_threshold),
    .lock_count           (lock_count),
    .lock_window          (lock_window),
    .phase_threshold      (phase_threshold),
    .proportional_gain    (proportional_gain),
    .integral_gain        (integral_gain),
    .frequency_gain       (frequency_gain),
    .run_vref             (run_vref),
    .sweep_window         (sweep_window),
    .quadrant_threshold   (quadrant_threshold),
    .status               (status),
    .error_count          (error_count),
    .search_result        (search_result),
    .trims_a              (trims_a),
    .trims_b              (trims_b),
    .codes                (codes)
  );

  // WORD CLOCK AND WORD
  deserialiser word_deserialiser (
    .clock_250  (clk250),
    .clock_word (clk_word),
    .reset_n    (word_reset_n),
    .rx_data    (rx_data),
    .word       (word)
  );

  word_clock_divider word_clock (
    .clock_250  (clk250),
    .reset_n    (word_reset_n),
    .clock_word (clk_word)
  );

  // DECODER
  logic [5:0] decisions;
  logic [1:0] phase_up;
  logic [1:0] phase_down;
  logic [1:0] frequency_up;
  logic [1:0] frequency_down;
  logic       diagonal;
  logic       antidiagonal;

  phase_frequency_decoder #(.POLARITY(POLARITY)) decoder (
    .clock_250      (clk250),
    .reset_n        (word_reset_n),
    .comparators    ({cmp_s, cmp_d, cmp_bl, cmp_bh, cmp_al, cmp_ah}),
    .decisions      (decisions),
    .phase_up       (phase_up),
    .phase_down     (phase_down),
    .frequency_up   (frequency_up),
    .frequency_down (frequency_down),
    .diagonal       (diagonal),
    .antidiagonal   (antidiagonal)
  );

  // LOOP FILTER AND ITS SETTINGS
  logic        settings_start;
  logic        settings_busy;
  logic        settings_done;
  logic        settings_request;
  logic        settings_acknowledge;
  logic [1:0]  settings_mode;
  logic        settings_load;
  logic [11:0] settings_gains;
  logic [11:0] search_dac;
  logic [11:0] loop_dac;

  request_crossing settings_crossing (
    .source_clock        (clk_ref),
    .source_reset_n      (control_reset_n),
    .clear               (channels_clear),
    .start               (settings_start),
    .busy                (settings_busy),
    .done                (settings_done),
    .destination_clock   (clk_word),
    .destination_reset_n (word_reset_n),
    .request             (settings_request),
    .acknowledge         (settings_acknowledge)
  );

  loop_filter filter (
    .clock_word            (clk_word),
    .reset_n               (word_reset_n),
    .phase_up              (phase_up),
    .phase_down            (phase_down),
    .frequency_up          (frequency_up),
    .frequency_down        (frequency_down),
    .settings_request      (settings_request),
    .settings_mode         (settings_mode),
    .settings_load         (settings_load),
    .settings_dac          (search_dac),
    .settings_proportional (settings_gains[3:0]),
    .settings_integral     (settings_gains[7:4]),
    .settings_frequency    (settings_gains[11:8]),
    .settings_acknowledge  (settings_acknowledge),
    .dac                   (loop_dac)
  );

  // COUNTS CARRIED TO CLK_REF
  logic [13:0] edge_count;
  logic [11:0] phase_count;
  logic [11:0] frequency_count;
  logic [11:0] quadrant_count;

  gray_counter_crossing #(.WIDTH(14)) edge_counter (
    .source_clock        (clk250),
    .source_reset_n      (word_reset_n),
    .up                  (1'b1),
    .down                (1'b0),
    .destination_clock   (clk_ref),
    .destination_reset_n (control_reset_n),
    .count               (edge_count)
  );

  gray_counter_crossing #(.WIDTH(12)) phase_counter (
    .source_clock        (clk250),
    .source_reset_n      (word_reset_n),
    .up                  (phase_up[1]),
    .down                (phase_down[1]),
    .destination_clock   (clk_ref),
    .destination_reset_n (control_reset_n),
    .count               (phase_count)
  );

  gray_counter_crossing #(.WIDTH(12)) frequency_counter (
    .source_clock        (clk250),
    .source_reset_n      (word_reset_n),
    .up                  (frequency_up[1]),
    .down                (frequency_down[1]),
    .destination_clock   (clk_ref),
    .destination_reset_n (control_reset_n),
    .count               (frequency_count)
  );

  gray_counter_crossing #(.WIDTH(12)) quadrant_counter (
    .source_clock        (clk250),
    .source_reset_n      (word_reset_n),
    .up                  (diagonal),
    .down                (antidiagonal),
    .destination_clock   (clk_ref),
    .destination_reset_n (control_reset_n),
    .count               (quadrant_count)
  );

  // TRIM SEARCH ON CLK250, ONE PASS A REQUEST
  logic       search_start;
  logic       search_busy;
  logic       search_pass_done;
  logic       search_request;
  logic       search_acknowledge;
  logic [5:0] search_active;
  logic [3:0] search_length;
  logic [3:0] search_settle;
  logic [4:0] search_trim [6];

  request_crossing search_crossing (
    .source_clock        (clk_ref),
    .source_reset_n      (control_reset_n),
    .clear               (channels_clear),
    .start               (search_start),
    .busy                (search_busy),
    .done                (search_pass_done),
    .destination_clock   (clk250),
    .destination_reset_n (word_reset_n),
    .request             (search_request),
    .acknowledge         (search_acknowledge)
  );

  trim_search comparator_trims (
    .clock_250   (clk250),
    .reset_n     (word_reset_n),
    .decisions   (decisions),
    .request     (search_request),
    .active      (search_active),
    .length_log2 (search_length),
    .settle      (search_settle),
    .acknowledge (search_acknowledge),
    .trim        (search_trim)
  );

  // PRBS CHECKER AND ITS TWO REQUESTS
  logic        window_start;
  logic        window_busy;
  logic        window_done;
  logic        window_request;
  logic        window_acknowledge;
  logic [7:0]  window_words;
  logic [15:0] window_errors;
  logic        snapshot_start;
  logic        snapshot_busy;
  logic        snapshot_done;
  logic        snapshot_request;
  logic        snapshot_acknowledge;
  logic        snapshot_clear;
  logic [31:0] snapshot_errors;

  request_crossing window_crossing (
    .source_clock        (clk_ref),
    .source_reset_n      (control_reset_n),
    .clear               (channels_clear),
    .start               (window_start),
    .busy                (window_busy),
    .done                (window_done),
    .destination_clock   (clk_word),
    .destination_reset_n (word_reset_n),
    .request             (window_request),
    .acknowledge         (window_acknowledge)
  );

  request_crossing snapshot_crossing (
    .source_clock        (clk_ref),
    .source_reset_n      (control_reset_n),
    .clear               (channels_clear),
    .start               (snapshot_start),
    .busy                (snapshot_busy),
    .done                (snapshot_done),
    .destination_clock   (clk_word),
    .destination_reset_n (word_reset_n),
    .request             (snapshot_request),
    .acknowledge         (snapshot_acknowledge)
  );

  prbs_checker prbs (
    .clock_word           (clk_word),
    .reset_n              (word_reset_n),
    .word                 (word),
    .window_request       (window_request),
    .window_words         (window_words),
    .window_acknowledge   (window_acknowledge),
    .window_errors        (window_errors),
    .snapshot_request     (snapshot_request),
    .snapshot_clear       (snapshot_clear),
    .snapshot_acknowledge (snapshot_acknowledge),
    .snapshot_errors      (snapshot_errors)
  );

  // VALUES HELD FOR THE CLK250 SIDE
  // Each changes only while its request is idle, so it is static whenever the other side reads it.
  logic clear_errors;
  logic clear_pending;

  always_ff @(posedge clk_ref or negedge control_reset_n) begin
    if (!control_reset_n) begin
      search_length  <= 4'd5;
      search_settle  <= 4'd4;
      window_words   <= 8'd32;
      snapshot_start <= 1'b0;
      snapshot_clear <= 1'b0;
      clear_pending  <= 1'b0;
      error_count    <= 32'd0;
    end else begin
      if (!search_busy) search_length <= calibration_length;
      if (!search_busy) search_settle <= code_settle;
      if (!window_busy) window_words <= sweep_window;

      // RUNNING ERROR COUNT
      snapshot_start <= 1'b0;
      if (channels_clear) begin
        clear_pending <= 1'b0;
      end else if (!snapshot_busy && !snapshot_start) begin
        snapshot_start <= 1'b1;
        snapshot_clear <= clear_pending || clear_errors || command_clear_errors;
        clear_pending  <= 1'b0;
      end else if (clear_errors || command_clear_errors) begin
        clear_pending <= 1'b1;
      end
      if (snapshot_done) error_count <= snapshot_errors;
    end
  end

  // CLK_REF SIDE
  offset_calibration calibration (
    .clock        (clk_ref),
    .reset_n      (control_reset_n),
    .run          (calibration_run),
    .settle       (code_settle),
    .vref_applied (vref_code),
    .search_start (search_start),
    .search_busy  (search_busy),
    .search_done  (search_pass_done),
    .search_trim  (search_trim),
    .active       (search_active),
    .searching    (calibration_searching),
    .vref_code    (calibration_vref),
    .trim         (calibration_trim),
    .done         (calibration_done),
    .failed       (calibration_failed)
  );

  frequency_search searcher (
    .clock         (clk_ref),
    .reset_n       (control_reset_n),
    .run           (search_run),
    .settle        (code_settle),
    .walk_window   (walk_window),
    .band_window   (band_window),
    .dac_window    (dac_window),
    .tolerance     (tolerance),
    .edge_count    (edge_count),
    .band          (search_band),
    .dac           (search_dac),
    .searching_dac (searching_dac),
    .done          (search_done),
    .failed        (search_failed),
    .band_highest  (band_highest)
  );

  lock_detector detector (
    .clock               (clk_ref),
    .reset_n             (control_reset_n),
    .run                 (detector_run),
    .check_phase         (detector_check_phase),
    .frequency_window    (frequency_window),
    .frequency_threshold (frequency_threshold),
    .lock_window         (lock_window),
    .phase_threshold     (phase_threshold),
    .quadrant_threshold  (quadrant_threshold),
    .phase_count         (phase_count),
    .frequency_count     (frequency_count),
    .quadrant_count      (quadrant_count),
    .window_done         (detector_window_done),
    .window_good         (detector_window_good)
  );

  equaliser_sweep sweeper (
    .clock         (clk_ref),
    .reset_n       (control_reset_n),
    .run           (sweep_run),
    .settle        (code_settle),
    .window_start  (window_start),
    .window_busy   (window_busy),
    .window_done   (window_done),
    .window_errors (window_errors),
    .boost         (sweep_boost),
    .pi_code       (sweep_pi),
    .done          (sweep_done)
  );

  sequencer control (
    .clock                (clk_ref),
    .reset_n              (control_reset_n),
    .command_start        (command_start),
    .command_idle         (command_idle),
    .command_wake         (command_wake),
    .timeouts             (timeouts),
    .bias_settle          (bias_settle),
    .lock_count           (lock_count),
    .gains                ({frequency_gain, integral_gain, proportional_gain}),
    .edge_count           (edge_count),
    .calibration_run      (calibration_run),
    .calibration_next     (calibration_next),
    .calibration_done     (calibration_done),
    .calibration_failed   (calibration_failed),
    .search_run           (search_run),
    .search_dac           (searching_dac),
    .search_done          (search_done),
    .search_failed        (search_failed),
    .detector_run         (detector_run),
    .detector_check_phase (detector_check_phase),
    .window_done          (detector_window_done),
    .window_good          (detector_window_good),
    .sweep_run            (sweep_run),
    .sweep_done           (sweep_done),
    .settings_start       (settings_start),
    .settings_busy        (settings_busy),
    .settings_done        (settings_done),
    .settings_mode        (settings_mode),
    .settings_load        (settings_load),
    .settings_gains       (settings_gains),
    .clear_errors         (clear_errors),
    .power_down           (power_down),
    .rx_reset_n           (rx_reset_n),
    .squelch              (squelch_step),
    .loop_select          (loop_select),
    .channels_clear       (channels_clear),
    .locked               (locked_step),
    .step                 (step),
    .failed_comparators   (failed_comparators),
    .failed_calibration   (failed_calibration),
    .failed_search        (failed_search),
    .timed_out            (timed_out),
    .timeout_step         (timeout_step)
  );

  // CODES TO THE SLICE
  logic [11:0] reference_dac;
  logic        dac_from_loop;
  logic [4:0]  reference_trim [6];
  logic [5:0]  trim_from_search;

  always_ff @(posedge clk_ref or negedge control_reset_n) begin
    if (!control_reset_n) begin
      pd            <= 1'b1;
      rx_rstn       <= 1'b0;
      squelch       <= 1'b1;
      locked        <= 1'b0;
      boost         <= 3'd0;
      band          <= 4'd0;
      pi_code       <= 4'd8;
      vref_code     <= 3'd3;
      reference_dac <= 12'd2048;
      dac_from_loop <= 1'b0;
      trim_from_search <= 6'd0;
      for (int comparator = 0; comparator < 6; comparator++) reference_trim[comparator] <= 5'd16;
    end else begin
      pd            <= power_down;
      rx_rstn       <= rx_reset_n;
      squelch       <= squelch_step;
      locked        <= locked_step;
      boost         <= override_enable[0]  ? override_boost         : sweep_boost;
      band          <= override_enable[1]  ? override_band          : search_band;
      reference_dac <= override_enable[2]  ? override_dac           : search_dac;
      dac_from_loop <= loop_select && !override_enable[2];
      pi_code       <= override_enable[3]  ? override_pi            : sweep_pi;
      vref_code     <= override_enable[4]  ? override_vref
                     : (calibration_run || calibration_next) ? calibration_vref : run_vref;
      trim_from_search <= {6{calibration_searching}} & search_active & ~override_enable[10:5];
      for (int comparator = 0; comparator < 6; comparator++)
        reference_trim[comparator] <= override_enable[5+comparator] ? override_trim[comparator]
                                                                    : calibration_trim[comparator];
    end
  end

  // The DAC code comes from either domain: from the search or an override on clk_ref, from
  // the loop filter on clk_word. It drives the current DAC and no register.
  assign dac = dac_from_loop ? loop_dac : reference_dac;

  // The trims come from either domain too: from the trim search on clk250 while a calibration
  // pass runs, from clk_ref otherwise. They drive the comparators' trim capacitors and no register.
  assign trim_ah = trim_from_search[0] ? search_trim[0] : reference_trim[0];
  assign trim_al = trim_from_search[1] ? search_trim[1] : reference_trim[1];
  assign trim_bh = trim_from_search[2] ? search_trim[2] : reference_trim[2];
  assign trim_bl = trim_from_search[3] ? search_trim[3] : reference_trim[3];
  assign trim_d  = trim_from_search[4] ? search_trim[4] : reference_trim[4];
  assign trim_s  = trim_from_search[5] ? search_trim[5] : reference_trim[5];

  // STATUS
  assign status = {14'd0, step, timeout_step, timed_out, failed_search,
                   failed_comparators, failed_calibration, locked};
  assign search_result = {4'd0, search_dac, 8'd0, band_highest, search_band};
  assign trims_a = {3'd0, reference_trim[3], 3'd0, reference_trim[2], 3'd0, reference_trim[1], 3'd0, reference_trim[0]};
  assign trims_b = {19'd0, reference_trim[5], 3'd0, reference_trim[4]};
  assign codes   = {17'd0, vref_code, pi_code, band, 1'b0, boost};

endmodule
