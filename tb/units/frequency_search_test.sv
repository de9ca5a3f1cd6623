// Frequency search bench: band and DAC codes, time and every DAC move against a VCO of known bands and slopes.
`timescale 1ns / 1fs
module frequency_search_test;

  localparam real RATIO = 1.0327;    // one band up
  localparam real TARGET_GHZ = 5.0;  // clk250 at twice clk_ref

  logic        clock = 1'b0;
  logic        clock_250 = 1'b0;
  logic        reset_n = 1'b0;
  logic        run = 1'b0;
  logic [13:0] edge_count;
  logic [3:0]  band;
  logic [11:0] dac;
  logic        searching_dac;
  logic        done;
  logic        failed;
  logic [3:0]  band_highest;
  logic [3:0]  band_applied = 4'd0;
  logic [11:0] dac_applied = 12'd2048;
  int          failures = 0;
  int          checks = 0;
  int          wrong_moves = 0;
  real         dac_start_ns = 0.0;

  // VCO: band 0 at DAC 2048, then RATIO a band; the DAC's slope below and above code 2048
  real         band_zero_ghz = 4.0;
  real         slope_below = 17.0e-6;
  real         slope_above = 17.0e-6;
  real         highest_ghz = 0.0;

  frequency_search search (
    .clock         (clock),
    .reset_n       (reset_n),
    .run           (run),
    .settle        (4'd4),
    .walk_window   (8'd16),
    .band_window   (8'd64),
    .dac_window    (10'd168),
    .tolerance     (2'd0),
    .edge_count    (edge_count),
    .band          (band),
    .dac           (dac),
    .searching_dac (searching_dac),
    .done          (done),
    .failed        (failed),
    .band_highest  (band_highest)
  );

  gray_counter_crossing #(.WIDTH(14)) edge_counter (
    .source_clock        (clock_250),
    .source_reset_n      (reset_n),
    .up                  (1'b1),
    .down                (1'b0),
    .destination_clock   (clock),
    .destination_reset_n (reset_n),
    .count               (edge_count)
  );

  function automatic real vco_ghz(input int code_band, input int code_dac);
    real relative;
    relative = code_dac < 2048 ? slope_below * real'(code_dac - 2048) : slope_above * real'(code_dac - 2048);
    return band_zero_ghz * (RATIO ** code_band) * (1.0 + relative);
  endfunction

  // CLOCKS
  // The codes reach the VCO through one clk_ref register, as in alfiq_logic.
  always #4 clock = ~clock;

  always @(posedge clock) begin
    band_applied <= band;
    dac_applied  <= dac;
  end

  initial begin
    forever begin
      real frequency;
      frequency = vco_ghz(int'(band_applied), int'(dac_applied));
      if (frequency > highest_ghz) highest_ghz = frequency;
      #(10.0 / frequency) clock_250 = ~clock_250;
    end
  end

  always @(posedge searching_dac) dac_start_ns = $realtime;

  // EVERY DAC MOVE GOES TOWARD THE RATE
  // Within 100 ppm of it the window's own edges can decide either way.
  always @(dac) begin
    if (searching_dac && band == band_applied && reset_n) begin
      real error;
      error = vco_ghz(int'(band), int'(dac_applied)) / TARGET_GHZ - 1.0;
      if ((error > 100.0e-6 && dac > dac_applied) || (error < -100.0e-6 && dac < dac_applied)) begin
        wrong_moves++;
        $display("wrong move: band %0d dac %0d -> %0d at %0.0f ppm", band, dac_applied, dac, error * 1.0e6);
      end
    end
  end

  task automatic check(input string name, input logic good);
    checks++;
    if (!good) begin
      failures++;
      $display("miss: %s", name);
    end
  endtask

  // One search from reset; returns its time in us.
  task automatic search_once(output real elapsed_us);
    real start;
    reset_n     = 1'b0;
    run         = 1'b0;
    highest_ghz = 0.0;
    #20 reset_n = 1'b1;
    @(negedge clock);
    run   = 1'b1;
    start = $realtime;
    while (!done && !failed && $realtime - start < 40000.0) @(negedge clock);
    elapsed_us = ($realtime - start) / 1000.0;
  endtask

  // The band whose rate at DAC 2048 is nearest the target, of the first at or over it and the one below.
  function automatic int first_over();
    for (int candidate = 0; candidate < 16; candidate++)
      if (vco_ghz(candidate, 2048) >= TARGET_GHZ) return candidate;
    return 16;
  endfunction

  function automatic int centred(input int over);
    if (over == 0) return 0;
    return (TARGET_GHZ - vco_ghz(over - 1, 2048) < vco_ghz(over, 2048) - TARGET_GHZ) ? over - 1 : over;
  endfunction

  // Either band passes where their distances differ by less than one edge of the band window (1 in 128).
  function automatic logic centred_enough(input int found, input int over);
    real difference;
    if (found == centred(over)) return 1'b1;
    if (over == 0 || (found != over && found != over - 1)) return 1'b0;
    difference = (vco_ghz(over, 2048) - TARGET_GHZ) - (TARGET_GHZ - vco_ghz(over - 1, 2048));
    return (difference < 0.0 ? -difference : difference) < TARGET_GHZ / 128.0;
  endfunction

  task automatic locate(input string name, input real share, input real below, input real above,
                        output real elapsed_us);
    real error;
    int over;
    int moves_before;
    // the target share of a band step above band 7 at DAC 2048
    band_zero_ghz = TARGET_GHZ / (RATIO ** (7.0 + share));
    slope_below   = below;
    slope_above   = above;
    over          = first_over();
    moves_before  = wrong_moves;
    search_once(elapsed_us);
    error = (vco_ghz(int'(band), int'(dac)) / TARGET_GHZ - 1.0) * 1.0e6;
    $display("%s: band %0d (centred %0d, first over %0d), highest %0d, dac %0d, %0.0f ppm, %0.2f us (DAC %0.2f us), VCO up to %0.3f GHz",
             name, band, centred(over), over, band_highest, dac, error, elapsed_us, ($realtime - dac_start_ns) / 1000.0, highest_ghz);
    check({name, ": done"}, done && !failed);
    check({name, ": within 3000 ppm"}, error > -3000.0 && error < 3000.0);
    check({name, ": most centred band"}, centred_enough(int'(band), over));
    check({name, ": never above the first band over the target"}, int'(band_highest) <= over);
    check({name, ": within the architecture's 8 us"}, elapsed_us < 8.0);
    check({name, ": every DAC move toward the rate"}, wrong_moves == moves_before);
  endtask

  initial begin
    real elapsed_us;
    real longest_us;
    real error;
    real below [3];
    real above [3];
    longest_us = 0.0;

    // TARGET ACROSS A BAND STEP
    // DAC slopes in ppm a code below and above 2048: the stand-in's, the measured VCO's, and the
    // architecture's largest, where the DAC search's last step sets the accuracy.
    below = '{17.0e-6, 16.0e-6, 60.0e-6};
    above = '{17.0e-6, 40.0e-6, 60.0e-6};
    for (int pair = 0; pair < 3; pair++) begin
      for (int position = 0; position < 9; position++) begin
        real share;
        share = 0.03 + 0.94 * real'(position) / 8.0;
        locate($sformatf("slopes %0.0f/%0.0f ppm, target %0.2f of a band step over band 7", below[pair] * 1.0e6,
                         above[pair] * 1.0e6, share), share, below[pair], above[pair], elapsed_us);
        if (elapsed_us > longest_us) longest_us = elapsed_us;
      end
    end
    $display("frequency_search_longest_us = %0.2f", longest_us);

    // THE CENTRED BAND CAN'T REACH: ITS NEIGHBOUR IS TRIED
    // band 8 at 2048 is 30 % of a step over the target, its lower half reaches 0.4 % down
    band_zero_ghz = TARGET_GHZ / (RATIO ** 7.7);
    slope_below   = 2.0e-6;
    slope_above   = 40.0e-6;
    search_once(elapsed_us);
    error = (vco_ghz(int'(band), int'(dac)) / TARGET_GHZ - 1.0) * 1.0e6;
    $display("neighbour: band %0d, highest %0d, dac %0d, %0.0f ppm, %0.2f us", band, band_highest, dac, error, elapsed_us);
    check("neighbour: done", done && !failed);
    check("neighbour: band 7 after band 8 missed", band == 4'd7 && band_highest == 4'd8);
    check("neighbour: within 3000 ppm", error > -3000.0 && error < 3000.0);

    // NEITHER BAND REACHES: SEARCH FAILED
    slope_above = 2.0e-6;
    search_once(elapsed_us);
    $display("gap: failed %0d done %0d, band %0d, %0.2f us", failed, done, band, elapsed_us);
    check("gap: search failed", failed && !done);

    $display("frequency search checks = %0d", checks);
    $display("frequency search failures = %0d", failures);
    if (failures != 0) $fatal(1, "frequency search bench failed");
    $finish;
  end

endmodule
