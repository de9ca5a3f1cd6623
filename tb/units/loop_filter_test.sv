// Loop filter bench: load, frequency-detector slope, phase step response, dither mean, pull-in, saturation.
`timescale 1ns / 1ps
module loop_filter_test;

  logic        clock_word = 1'b0;
  logic        reset_n = 1'b0;
  logic [1:0]  phase_up = '0;
  logic [1:0]  phase_down = '0;
  logic [1:0]  frequency_up = '0;
  logic [1:0]  frequency_down = '0;
  logic        settings_request = 1'b0;
  logic [1:0]  settings_mode = '0;
  logic        settings_load = 1'b0;
  logic [11:0] settings_dac = '0;
  logic [3:0]  settings_proportional = 4'd2;
  logic [3:0]  settings_integral = 4'd4;
  logic [3:0]  settings_frequency = 4'd10;
  logic        settings_acknowledge;
  logic [11:0] dac;
  int          failures = 0;
  int          checks = 0;

  loop_filter filter (.*);

  always #4 clock_word = ~clock_word;

  task automatic settings(input logic [1:0] mode, input logic load, input logic [11:0] value);
    @(negedge clock_word);
    settings_mode    = mode;
    settings_load    = load;
    settings_dac     = value;
    settings_request = 1'b1;
    @(negedge clock_word);
    settings_request = 1'b0;
  endtask

  task automatic words(input int count);
    repeat (count) @(negedge clock_word);
  endtask

  task automatic expect_dac(input string name, input int low, input int high);
    checks++;
    if (int'(dac) < low || int'(dac) > high) begin
      failures++;
      $display("miss: %s: dac %0d, expected %0d to %0d", name, dac, low, high);
    end
  endtask

  initial begin
    int sum;
    int start;
    #20 reset_n = 1'b1;
    words(2);
    expect_dac("reset", 2048, 2048);

    // LOAD
    settings(2'd1, 1'b1, 12'd1000);
    words(1);
    expect_dac("load", 1000, 1000);

    // FREQUENCY DETECTOR: 2 steps a word at shift 10 add 8 codes a word
    frequency_up = 2'b11;
    words(10);
    frequency_up = 2'b00;
    words(2);
    expect_dac("frequency slope", 1080, 1080);
    frequency_down = 2'b01;
    words(10);
    frequency_down = 2'b00;
    words(2);
    expect_dac("frequency slope down", 1040, 1040);

    // PHASE STEP RESPONSE
    // Proportional 2 << 2 = 8 codes within two word clocks, integral 2 << 4 / 256 a word.
    settings(2'd2, 1'b0, 12'd0);
    phase_up = 2'b11;
    @(negedge clock_word);
    @(negedge clock_word);
    expect_dac("proportional step", 1048, 1048);
    words(62);
    expect_dac("integral ramp", 1055, 1056);
    phase_up   = 2'b00;
    phase_down = 2'b11;
    words(2);
    expect_dac("proportional reversal", 1039, 1040);
    phase_down = 2'b00;

    // HOLD AND DITHER
    // The sigma-delta's mean over 256 word clocks equals the integrator's value exactly.
    settings(2'd0, 1'b0, 12'd0);
    words(4);
    sum = 0;
    repeat (256) begin
      @(negedge clock_word);
      sum += int'(dac);
    end
    checks++;
    if (sum != int'(filter.integrator)) begin
      failures++;
      $display("miss: dither mean %0d / 256, integrator %0d", sum, filter.integrator);
    end
    checks++;
    if (filter.integrator[7:0] == 8'd0) begin
      failures++;
      $display("miss: dither case has no fraction");
    end

    // HOLD KEEPS THE INTEGRATOR
    start = int'(filter.integrator);
    frequency_up = 2'b11;
    phase_up     = 2'b11;
    words(20);
    checks++;
    if (int'(filter.integrator) != start) begin
      failures++;
      $display("miss: hold moved the integrator");
    end
    phase_up = 2'b00;

    // PULL-IN KEEPS THE INTEGRATOR
    // The proportional path alone: 8 codes either side of the held integrator's code.
    settings(2'd3, 1'b0, 12'd0);
    phase_up = 2'b11;
    words(20);
    checks++;
    if (int'(filter.integrator) != start) begin
      failures++;
      $display("miss: pull-in moved the integrator");
    end
    expect_dac("pull-in up", start / 256 + 8, start / 256 + 9);
    phase_up   = 2'b00;
    phase_down = 2'b11;
    words(2);
    expect_dac("pull-in down", start / 256 - 8, start / 256 - 7);
    phase_down = 2'b00;

    // SATURATION
    settings_frequency = 4'd14;
    settings(2'd1, 1'b0, 12'd0);
    words(200);
    expect_dac("saturation high", 4095, 4095);
    frequency_up   = 2'b00;
    frequency_down = 2'b11;
    words(200);
    expect_dac("saturation low", 0, 0);

    $display("loop_filter_checks = %0d", checks);
    $display("loop_filter_failures = %0d", failures);
    if (failures != 0) $fatal(1, "loop filter bench failed");
    $finish;
  end

endmodule
