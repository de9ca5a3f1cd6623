// Decoder bench: PD and FD decisions against their truth tables, at both polarities.
`timescale 1ns / 1ps
module decoder_test;

  logic       clock_250 = 1'b1;
  logic       reset_n = 1'b0;
  logic [5:0] comparators = '0;
  logic [5:0] decisions [2];
  logic [1:0] phase_up [2];
  logic [1:0] phase_down [2];
  logic [1:0] frequency_up [2];
  logic [1:0] frequency_down [2];
  logic       diagonal [2];
  logic       antidiagonal [2];
  int         failures = 0;
  int         checks = 0;
  real        settle_ns [2] = '{1.3, 2.4};

  phase_frequency_decoder #(.POLARITY(1'b0)) decoder_normal (
    .clock_250 (clock_250), .reset_n (reset_n), .comparators (comparators),
    .decisions (decisions[0]), .phase_up (phase_up[0]), .phase_down (phase_down[0]),
    .frequency_up (frequency_up[0]), .frequency_down (frequency_down[0]),
    .diagonal (diagonal[0]), .antidiagonal (antidiagonal[0])
  );

  phase_frequency_decoder #(.POLARITY(1'b1)) decoder_reversed (
    .clock_250 (clock_250), .reset_n (reset_n), .comparators (comparators),
    .decisions (decisions[1]), .phase_up (phase_up[1]), .phase_down (phase_down[1]),
    .frequency_up (frequency_up[1]), .frequency_down (frequency_down[1]),
    .diagonal (diagonal[1]), .antidiagonal (antidiagonal[1])
  );

  always #2 clock_250 = ~clock_250;

  // One decision: the comparators settle a clock-to-q delay after a rise (1.3 ns at tt), are
  // captured on the next rise and decoded on the one after. Each value is held over two
  // captures, so it is decoded twice.
  task automatic decide(input logic [5:0] value);
    @(posedge clock_250);
    #1.3 comparators = value;
    @(posedge clock_250);
    @(posedge clock_250);
    #0.5;
  endtask

  // Frequency given as the quadrant step: +1 counter-clockwise, lowering the DAC at POLARITY 0.
  task automatic expect_step(input string name, input int step);
    for (int polarity = 0; polarity < 2; polarity++) begin
      int expected;
      int frequency_seen;
      expected       = polarity == 0 ? -step : step;
      frequency_seen = int'(frequency_up[polarity][1]) - int'(frequency_down[polarity][1]);
      checks++;
      if (frequency_seen != expected) begin
        failures++;
        $display("miss: %s polarity %0d: frequency %0d (expected %0d)",
                 name, polarity, frequency_seen, expected);
      end
    end
  endtask

  // Comparators from bit 0: ah (a > VREF), al (a < -VREF), bh, bl, d (a > b), s (a + b > 0).
  function automatic logic [5:0] pack(input logic ah, al, bh, bl, d, s);
    return {s, d, bl, bh, al, ah};
  endfunction

  initial begin
    #10 reset_n = 1'b1;

    // PHASE
    // Expected at POLARITY 0: +1 (raise the DAC) when |a| > |b|, that is when d equals s.
    for (int code = 0; code < 64; code++) begin
      logic ah, al, bh, bl, d, s;
      int expected;
      {s, d, bl, bh, al, ah} = 6'(code);
      decide(6'(code));
      if (!(ah | al | bh | bl)) expected = 0;
      else if (d == s)          expected = 1;
      else                      expected = -1;
      for (int polarity = 0; polarity < 2; polarity++) begin
        int phase_seen;
        phase_seen = int'(phase_up[polarity][1]) - int'(phase_down[polarity][1]);
        checks++;
        if (phase_seen != (polarity == 0 ? expected : -expected)) begin
          failures++;
          $display("miss: phase code %b polarity %0d: %0d", 6'(code), polarity, phase_seen);
        end
      end
    end

    // FREQUENCY
    // Steps of u squared, whose quadrants are the octants of u: 45 degrees of u a step, and
    // the data's sign (u to -u) is no step. Octant 1 (a > b > 0) to 2 (b > a > 0) is +1.
    decide(pack(1, 0, 1, 0, 1, 1));
    decide(pack(1, 0, 1, 0, 0, 1));
    expect_step("octant 1 to 2", 1);
    decide(pack(0, 1, 1, 0, 0, 1));
    expect_step("octant 2 to 3", 1);
    decide(pack(0, 1, 1, 0, 0, 0));
    expect_step("octant 3 to 4", 1);
    decide(pack(0, 1, 0, 1, 0, 0));
    expect_step("octant 4 to 5", 1);
    decide(pack(0, 1, 1, 0, 0, 0));
    expect_step("octant 5 to 4", -1);
    decide(pack(1, 0, 1, 0, 0, 1));
    expect_step("octant 4 to 2, ambiguous", 0);
    decide(pack(1, 0, 1, 0, 0, 1));
    expect_step("octant 2 held", 0);
    decide(pack(0, 1, 0, 1, 1, 0));
    expect_step("octant 2 to 6, the data's sign", 0);

    // A decision inside the dead zone of b keeps the last quadrant.
    decide(pack(1, 0, 0, 0, 1, 1));
    expect_step("b unknown", 0);
    decide(pack(1, 0, 1, 0, 1, 1));
    expect_step("octant 6 to 1 across a dropped decision", -1);

    // Both a comparators high is inconsistent and kept by neither detector's quadrant.
    decide(pack(1, 1, 0, 1, 1, 0));
    expect_step("a both", 0);

    // QUADRANT BALANCE
    // Quadrants 1 and 3 count as diagonal, 2 and 4 as antidiagonal, at either polarity.
    for (int quadrant = 0; quadrant < 5; quadrant++) begin
      logic [5:0] code;
      case (quadrant)
        0:       code = pack(1, 0, 1, 0, 0, 1);
        1:       code = pack(0, 1, 1, 0, 0, 1);
        2:       code = pack(0, 1, 0, 1, 0, 0);
        3:       code = pack(1, 0, 0, 1, 1, 0);
        default: code = pack(1, 0, 0, 0, 1, 1);
      endcase
      decide(code);
      for (int polarity = 0; polarity < 2; polarity++) begin
        checks++;
        if (diagonal[polarity] !== (quadrant == 0 || quadrant == 2)
            || antidiagonal[polarity] !== (quadrant == 1 || quadrant == 3)) begin
          failures++;
          $display("miss: quadrant %0d balance %b %b", quadrant + 1, diagonal[polarity], antidiagonal[polarity]);
        end
      end
    end

    // PAIR
    // Bit 0 of each output holds the decision before bit 1.
    decide(pack(1, 0, 0, 0, 1, 1));
    decide(pack(0, 0, 0, 1, 0, 0));
    checks++;
    if (phase_up[0] !== 2'b11) begin
      failures++;
      $display("miss: decision pair %b", phase_up[0]);
    end

    // CAPTURE EDGE
    // A decision is decoded two rises after the rise that starts it, whether the comparators
    // settle before the fall (1.3 ns) or after it (2.4 ns, the slow corners).
    foreach (settle_ns[k]) begin
      decide(pack(1, 0, 0, 0, 0, 1));
      @(posedge clock_250);
      #(settle_ns[k]) comparators = pack(1, 0, 0, 0, 1, 1);
      @(posedge clock_250);
      #0.5;
      checks++;
      if (phase_up[0][1] !== 1'b0 || phase_down[0][1] !== 1'b1) begin
        failures++;
        $display("miss: decision settled %.1f ns after a rise decoded one rise later", settle_ns[k]);
      end
      @(posedge clock_250);
      #0.5;
      checks++;
      if (phase_up[0][1] !== 1'b1) begin
        failures++;
        $display("miss: decision settled %.1f ns after a rise not decoded two rises later", settle_ns[k]);
      end
    end

    $display("decoder_checks = %0d", checks);
    $display("decoder_failures = %0d", failures);
    if (failures != 0) $fatal(1, "decoder bench failed");
    $finish;
  end

endmodule
