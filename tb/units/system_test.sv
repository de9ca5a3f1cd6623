// System bench: alfiq_logic around the slice stand-in, one case a run (CASE, see CASES).
`timescale 1ns / 1fs
module system_test #(
  parameter int CASE = 0
);

  // CASES
  localparam int CASE_CALIBRATION         = 0;
  localparam int CASE_CALIBRATION_FAILS   = 1;
  localparam int CASE_SEARCH              = 2;
  localparam int CASE_SEARCH_OUT_OF_REACH = 3;
  localparam int CASE_REGISTERS           = 4;
  localparam int CASE_LOCK_FAST_DATA      = 5;
  localparam int CASE_LOCK_SLOW_DATA      = 6;
  localparam int CASE_CLOCK_DEAD          = 7;
  localparam int CASE_PHASE_FALLBACK      = 8;

  localparam real BAND_ZERO_GHZ = CASE == CASE_SEARCH_OUT_OF_REACH ? 2.8 : 3.958;
  localparam real DATA_PPM      = CASE == CASE_LOCK_SLOW_DATA ? -300.0
                                : CASE == CASE_PHASE_FALLBACK ? -2000.0 : 300.0;
  localparam real OFFSET_BL     = CASE == CASE_CALIBRATION_FAILS ? 0.060 : 0.0;

  // STEP CODES
  localparam int STEP_CALIBRATION = 2;
  localparam int STEP_BAND        = 3;
  localparam int STEP_FREQUENCY   = 5;
  localparam int STEP_PHASE       = 6;
  localparam int STEP_RUN         = 8;
  localparam int STEP_IDLE        = 9;
  localparam int STEP_FAILED      = 10;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic        clk250;
  logic [39:0] rx_data;
  logic        cmp_ah;
  logic        cmp_al;
  logic        cmp_bh;
  logic        cmp_bl;
  logic        cmp_d;
  logic        cmp_s;
  logic        pd;
  logic        rx_rstn;
  logic [2:0]  boost;
  logic        squelch;
  logic [3:0]  band;
  logic [11:0] dac;
  logic [3:0]  pi_code;
  logic [2:0]  vref_code;
  logic [4:0]  trim_ah;
  logic [4:0]  trim_al;
  logic [4:0]  trim_bh;
  logic [4:0]  trim_bl;
  logic [4:0]  trim_d;
  logic [4:0]  trim_s;
  logic        clk_word;
  logic [79:0] word;
  logic        locked;
  logic        reg_en = 1'b0;
  logic        reg_we = 1'b0;
  logic [4:0]  reg_addr = '0;
  logic [31:0] reg_wdata = '0;
  logic [31:0] reg_rdata;
  real         frequency_ghz;
  real         frequency_highest_ghz;
  int          failures = 0;
  int          checks = 0;

  alfiq_logic logic_under_test (.*);

  slice_stub #(
    .RUNNING       (CASE != CASE_CLOCK_DEAD),
    .BAND_ZERO_GHZ (BAND_ZERO_GHZ),
    .DATA_PPM      (DATA_PPM),
    .OFFSET_AH     (0.005),
    .OFFSET_AL     (-0.004),
    .OFFSET_BH     (0.0024),
    .OFFSET_BL     (OFFSET_BL),
    .OFFSET_D      (0.0036),
    .OFFSET_S      (-0.006)
  ) slice (.*);

  always #4 clk_ref = ~clk_ref;

  // REGISTER PORT
  task automatic register_write(input int address, input logic [31:0] data);
    @(negedge clk_ref);
    reg_en    = 1'b1;
    reg_we    = 1'b1;
    reg_addr  = 5'(address);
    reg_wdata = data;
    @(negedge clk_ref);
    reg_en = 1'b0;
    reg_we = 1'b0;
  endtask

  task automatic register_read(input int address, output logic [31:0] data);
    @(negedge clk_ref);
    reg_en   = 1'b1;
    reg_we   = 1'b0;
    reg_addr = 5'(address);
    @(negedge clk_ref);
    reg_en = 1'b0;
    data   = reg_rdata;
  endtask

  task automatic check(input string name, input logic good);
    checks++;
    if (!good) begin
      failures++;
      $display("miss: %s", name);
    end
  endtask

  // Polls the status register until the step is one of two codes or the time runs out (us).
  task automatic wait_step(input int first, input int second, input real limit_us, output int step,
                           output real elapsed_us);
    logic [31:0] status;
    real start;
    start = $realtime;
    step  = -1;
    while (($realtime - start) < limit_us * 1000.0 && step != first && step != second) begin
      register_read(1, status);
      step = int'(status[17:14]);
    end
    elapsed_us = ($realtime - start) / 1000.0;
  endtask

  // Lock holds u at pi/4 (mod pi), where sin(2 arg u) is 1, and the VCO at the data's rate.
  task automatic lock_point(input string name);
    real mean;
    real ppm;
    mean = 0.0;
    ppm  = 0.0;
    repeat (100) begin
      #10;
      mean += $sin(2.0 * slice.angle) / 100.0;
      ppm  += ((frequency_ghz / 5.0 - 1.0) * 1.0e6 - DATA_PPM) / 100.0;
    end
    $display("%s: mean sin(2 arg u) %0.3f, VCO %0.0f ppm from the data", name, mean, ppm);
    check({name, " at u = pi/4"}, mean > 0.8);
    check({name, " at the data's rate"}, ppm > -100.0 && ppm < 100.0);
  endtask

  // TIME IN EACH STEP
  // From the sequencer's step code, summed over every stay.
  real step_since = 0.0;
  real step_us [16];
  logic [3:0] step_seen = 4'd0;

  initial foreach (step_us[code]) step_us[code] = 0.0;

  always @(logic_under_test.step) begin
    step_us[step_seen] += ($realtime - step_since) / 1000.0;
    step_since = $realtime;
    step_seen  = logic_under_test.step;
  end

  function automatic int expected_trim(input real offset);
    return int'(16.0 + offset / 0.0024);
  endfunction

  initial begin
    logic [31:0] value;
    logic [31:0] status;
    int step;
    real elapsed_us;
    real lock_us;
    real relock_in_place_us;
    #100 rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);

    case (CASE)
      // OFFSET TRIMS
      CASE_CALIBRATION: begin
        register_write(0, 32'h1);
        wait_step(STEP_BAND, STEP_FAILED, 20.0, step, elapsed_us);
        $display("calibration_us = %0.2f", elapsed_us);
        check("calibration reaches the band search", step == STEP_BAND);
        register_read(16, value);
        $display("trims ah %0d al %0d bh %0d bl %0d", value[4:0], value[12:8], value[20:16], value[28:24]);
        check("trim ah", int'(value[4:0]) >= expected_trim(0.005) - 1 && int'(value[4:0]) <= expected_trim(0.005) + 1);
        check("trim al", int'(value[12:8]) >= expected_trim(-0.004) - 1 && int'(value[12:8]) <= expected_trim(-0.004) + 1);
        check("trim bh", int'(value[20:16]) >= expected_trim(0.0024) - 1 && int'(value[20:16]) <= expected_trim(0.0024) + 1);
        check("trim bl", int'(value[28:24]) >= 15 && int'(value[28:24]) <= 17);
        register_read(17, value);
        $display("trims d %0d s %0d", value[4:0], value[12:8]);
        check("trim d", int'(value[4:0]) >= expected_trim(0.0036) - 1 && int'(value[4:0]) <= expected_trim(0.0036) + 1);
        check("trim s", int'(value[12:8]) >= expected_trim(-0.006) - 1 && int'(value[12:8]) <= expected_trim(-0.006) + 1);
      end

      CASE_CALIBRATION_FAILS: begin
        register_write(0, 32'h1);
        wait_step(STEP_FAILED, STEP_BAND, 40.0, step, elapsed_us);
        register_read(1, status);
        $display("calibration_failed_us = %0.2f, status %h", elapsed_us, status);
        check("ends failed", step == STEP_FAILED);
        check("calibration failed bit", status[1]);
        check("comparator bl alone", status[7:2] == 6'b001000);
        check("no time-out", !status[9]);
        check("powered down", pd && !rx_rstn);
      end

      // BAND AND DAC SEARCH
      CASE_SEARCH: begin
        int first_band;
        int centred_band;
        real best;
        real ppm;
        first_band   = 16;
        centred_band = 0;
        best         = 1.0e9;
        for (int candidate = 15; candidate >= 0; candidate--) begin
          real needed;
          if (BAND_ZERO_GHZ * (1.0327 ** candidate) >= 5.0) first_band = candidate;
          needed = (5.0 / (BAND_ZERO_GHZ * (1.0327 ** candidate)) - 1.0) / 17.0e-6;
          if ((needed < 0 ? -needed : needed) < best) begin
            best         = needed < 0 ? -needed : needed;
            centred_band = candidate;
          end
        end
        register_write(0, 32'h1);
        wait_step(STEP_FREQUENCY, STEP_FAILED, 40.0, step, elapsed_us);
        ppm = (frequency_ghz / 5.0 - 1.0) * 1.0e6;
        register_read(15, value);
        $display("search band %0d (centred %0d, first over %0d), highest %0d, dac %0d, %0.0f ppm",
                 value[3:0], centred_band, first_band, value[7:4], value[27:16], ppm);
        $display("search_highest_ghz = %0.3f", frequency_highest_ghz);
        check("search ends in frequency lock", step == STEP_FREQUENCY);
        check("most centred band", int'(value[3:0]) == centred_band);
        check("never above the first band over the target", int'(value[7:4]) <= first_band);
        check("within 3000 ppm", ppm > -3000.0 && ppm < 3000.0);
      end

      CASE_SEARCH_OUT_OF_REACH: begin
        register_write(0, 32'h1);
        wait_step(STEP_FAILED, STEP_FREQUENCY, 60.0, step, elapsed_us);
        register_read(1, status);
        register_read(15, value);
        $display("search_failed_us = %0.2f, status %h, highest band %0d", elapsed_us, status, value[7:4]);
        check("ends failed", step == STEP_FAILED);
        check("search failed bit", status[8] && !status[9] && !status[1]);
        check("walked to the top band", value[7:4] == 4'd15);
      end

      // BIAS STEP TIMES OUT WITHOUT CLK250
      CASE_CLOCK_DEAD: begin
        register_write(0, 32'h1);
        wait_step(STEP_FAILED, STEP_CALIBRATION, 20.0, step, elapsed_us);
        register_read(1, status);
        $display("clock_dead_us = %0.2f, status %h", elapsed_us, status);
        check("ends failed", step == STEP_FAILED);
        check("time-out in the bias step", status[9] && status[13:10] == 4'd1 && !status[1] && !status[8]);
        check("after its time-out of 4.1 us", elapsed_us > 4.0 && elapsed_us < 4.3);
        check("powered down", pd && !rx_rstn && !locked);
      end

      // PHASE LOCK BACK TO FREQUENCY LOCK
      // The data runs 2000 ppm below the reference, so the search ends about 2000 ppm off it, and
      // a frequency window of 64 ns and 15 steps passes at once there, where the PD alone does not
      // pull in. With the windows as they were, the second frequency lock finds the rate. With a
      // lock window that can never pass, the phase step falls back three times and then times out.
      CASE_PHASE_FALLBACK: begin
        real ppm;
        real start;
        int fallbacks;
        logic [31:0] lock_register;
        register_read(11, lock_register);
        register_write(11, {lock_register[31:12], 4'd15, 8'd8});
        register_write(0, 32'h1);
        wait_step(STEP_PHASE, STEP_FAILED, 30.0, step, elapsed_us);
        ppm = (frequency_ghz / 5.0 - 1.0) * 1.0e6 - DATA_PPM;
        $display("phase lock entered %0.0f ppm from the data", ppm);
        check("phase lock entered far from the data's rate", step == STEP_PHASE && (ppm < -1000.0 || ppm > 1000.0));
        register_write(11, lock_register);
        wait_step(STEP_FREQUENCY, STEP_FAILED, 4.0, step, elapsed_us);
        $display("phase_fallback_us = %0.2f", elapsed_us);
        check("back to frequency lock within the 2 us of eight lock windows", step == STEP_FREQUENCY
              && elapsed_us > 1.8 && elapsed_us < 2.6);
        fork
          begin
            @(posedge locked);
          end
          begin
            #20000;
          end
        join_any
        disable fork;
        check("locked after the second frequency lock", locked);
        lock_point("lock after the fallback");

        register_write(0, 32'h8);
        repeat (8) @(posedge clk_ref);
        register_write(11, {lock_register[31:12], 4'd15, 8'd8});
        register_write(13, 32'h0000_FF20);
        register_write(0, 32'h1);
        wait_step(STEP_PHASE, STEP_FAILED, 30.0, step, elapsed_us);
        fallbacks = 0;
        start     = $realtime;
        while (step != STEP_FAILED && $realtime - start < 40000.0) begin
          wait_step(STEP_FREQUENCY, STEP_FAILED, 12.0, step, elapsed_us);
          if (step == STEP_FREQUENCY) begin
            fallbacks++;
            wait_step(STEP_PHASE, STEP_FAILED, 2.0, step, elapsed_us);
          end
        end
        register_read(1, status);
        $display("fallbacks = %0d in %0.2f us, status %h", fallbacks, ($realtime - start) / 1000.0, status);
        check("three fallbacks, then the phase step's time-out", fallbacks == 3 && step == STEP_FAILED
              && status[9] && status[13:10] == 4'(STEP_PHASE));
      end

      // REFUSED WRITES
      CASE_REGISTERS: begin
        register_read(7, value);
        check("time-outs reset value", value == 32'h1010_1004);
        register_write(7, 32'h1010_1000);
        register_read(7, value);
        register_read(1, status);
        check("time-out of 0 refused", value == 32'h1010_1004 && status[18]);
        register_write(1, 32'h0004_0000);
        register_read(1, status);
        check("refused bit cleared", !status[18]);
        register_write(25, 32'h0);
        register_read(1, status);
        check("unused address refused", status[18]);
        register_write(1, 32'h0004_0000);
        register_write(3, 32'h0000_3808);
        register_read(3, value);
        register_read(1, status);
        check("bit outside a field refused", value == 32'h0000_3800 && status[18]);
        register_write(1, 32'h0004_0000);
        register_write(0, 32'h0000_0003);
        repeat (20) @(posedge clk_ref);
        register_read(1, status);
        check("two commands refused", status[18] && status[17:14] == 4'd0 && pd);
        register_write(1, 32'h0004_0000);
        register_write(12, 32'h030A_0409);
        register_read(12, value);
        register_read(1, status);
        check("proportional shift 9 refused", value == 32'h030A_0402 && status[18]);
        register_write(1, 32'h0004_0000);
        register_write(12, 32'h030A_0403);
        register_read(12, value);
        register_read(1, status);
        check("legal write taken", value == 32'h030A_0403 && !status[18]);
        register_write(14, 32'h0);
        register_read(1, status);
        check("read-only register refused", status[18]);
        register_write(0, 32'h0000_0008);
        repeat (4) @(posedge clk_ref);
        register_read(1, status);
        register_read(12, value);
        check("soft reset clears the refused bit and keeps the registers", !status[18] && value == 32'h030A_0403);
        register_write(9, 32'h0408_0040);
        register_read(9, value);
        register_read(1, status);
        check("calibration length 16 refused", value == 32'h0504_0040 && status[18]);
      end

      // COLD LOCK, SWEEP, IDLE AND WAKE
      default: begin
        real start;
        register_write(13, 32'd8);
        register_write(0, 32'h1);
        start = $realtime;
        fork
          begin
            @(posedge locked);
          end
          begin
            #40000;
          end
        join_any
        disable fork;
        lock_us = ($realtime - start) / 1000.0;
        $display("cold_lock_us = %0.2f", lock_us);
        $display("steps_us: bias %0.2f, calibration %0.2f, band %0.2f, dac %0.2f, frequency %0.2f, phase %0.2f",
                 step_us[1], step_us[2], step_us[3], step_us[4], step_us[5], step_us[6] + ($realtime - step_since) / 1000.0);
        check("cold lock within 20 us", locked && lock_us <= 20.0);
        lock_point("cold lock");
        wait_step(STEP_RUN, STEP_FAILED, 200.0, step, elapsed_us);
        $display("sweep_us = %0.2f, boost %0d, pi %0d", elapsed_us, boost, pi_code);
        check("sweep ends in run", step == STEP_RUN);
        check("boost and pi in the middle of the widest error-free run", boost == 3'd3 && pi_code == 4'd8);
        #2000;
        register_read(14, value);
        $display("errors after 2 us of run = %0d", value);
        check("no errors in run", value == 32'd0 && locked);
        register_write(0, 32'h2);
        wait_step(STEP_IDLE, STEP_FAILED, 5.0, step, elapsed_us);
        check("idle", step == STEP_IDLE && pd && !locked && boost == 3'd3);
        #1000;
        register_write(0, 32'h4);
        start = $realtime;
        fork
          begin
            @(posedge locked);
          end
          begin
            #10000;
          end
        join_any
        disable fork;
        lock_us = ($realtime - start) / 1000.0;
        $display("relock_us = %0.2f", lock_us);
        check("re-lock within 2 us", locked && lock_us <= 2.0);
        lock_point("re-lock");
        wait_step(STEP_RUN, STEP_FAILED, 5.0, step, elapsed_us);
        check("run after wake", step == STEP_RUN);

        // RE-LOCK WITH U TURNED IN IDLE
        // 112.5 degrees, 67.5 from the other lock point: the proportional path pulls it in while
        // the bias settles, and the lock windows lose no time to it.
        relock_in_place_us = lock_us;
        #2000;
        register_write(0, 32'h2);
        wait_step(STEP_IDLE, STEP_FAILED, 5.0, step, elapsed_us);
        check("idle again", step == STEP_IDLE && pd && !locked);
        #1000;
        slice.angle = slice.angle + 112.5 / 180.0 * 3.141592653589793;
        register_write(0, 32'h4);
        start = $realtime;
        fork
          begin
            @(posedge locked);
          end
          begin
            #10000;
          end
        join_any
        disable fork;
        lock_us = ($realtime - start) / 1000.0;
        $display("relock_turned_us = %0.2f", lock_us);
        check("re-lock from u turned within 2 us", locked && lock_us <= 2.0);
        check("re-lock from u turned as fast as in place", lock_us <= relock_in_place_us + 0.1);
        lock_point("re-lock from u turned");
        wait_step(STEP_RUN, STEP_FAILED, 5.0, step, elapsed_us);
        check("run after the second wake", step == STEP_RUN);
        $display("search_highest_ghz = %0.3f", frequency_highest_ghz);
      end
    endcase

    $display("case %0d checks = %0d", CASE, checks);
    $display("case %0d failures = %0d", CASE, failures);
    if (failures != 0) $fatal(1, "system bench case %0d failed", CASE);
    $finish;
  end

endmodule
