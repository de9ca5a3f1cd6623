// Trim search bench: each count's early end gives the whole count's answer, and a pass takes the cycles that implies.
`timescale 1ns / 1ps
module trim_search_test;

  localparam int SETTLE = 4;

  logic       clock_250 = 1'b1;
  logic       reset_n = 1'b0;
  logic [5:0] decisions = '0;
  logic       request = 1'b0;
  logic [5:0] active = '0;
  logic [3:0] length_log2 = 4'd5;
  logic [3:0] settle = 4'(SETTLE);
  logic       acknowledge;
  logic [4:0] trim [6];
  int         failures = 0;
  int         checks = 0;

  // Each comparator's highest code with at most half ones, ah to s.
  int         threshold [6];
  logic [4:0] trim_last [6];
  int         since = 0;          // rises since the trims last changed or the request
  int         half;
  int         needed;             // decisions the slowest active count needs, this trial
  int         expected_rises;

  trim_search search (
    .clock_250   (clock_250),
    .reset_n     (reset_n),
    .decisions   (decisions),
    .request     (request),
    .active      (active),
    .length_log2 (length_log2),
    .settle      (settle),
    .acknowledge (acknowledge),
    .trim        (trim)
  );

  always #2.5 clock_250 = ~clock_250;

  task automatic check(input string name, input logic good);
    checks++;
    if (!good) begin
      failures++;
      $display("miss: %s", name);
    end
  endtask

  // DECISION PATTERNS
  // Below the threshold code no ones, above the next code all ones. At the threshold half ones
  // come first and the count must wait for half zeros; at the next code half ones, then half
  // less one zeros, then the one that makes more than half, last. Before the count starts (index
  // below 0) and after it should have ended, the opposite of the answer: one of them counted
  // turns the answer.
  function automatic logic decision(input int code, input int limit, input int index);
    logic more;
    more = code > limit;
    if (index < 0 || index >= 2 * half) return !more;
    if (code < limit)     return 1'b0;
    if (code > limit + 1) return 1'b1;
    if (code == limit)    return index < half;
    return index < half || index == 2 * half - 1;
  endfunction

  // Decisions the count needs for a code: half plus one ones or half zeros, whichever comes first.
  function automatic int decisions_needed(input int code, input int limit);
    if (code < limit)     return half;
    if (code > limit + 1) return half + 1;
    return 2 * half;
  endfunction

  // The bench drives the decision of each index just after a rise; the search counts the one
  // driven 2 SETTLE + 1 rises after the rise that changed the trims.
  always @(posedge clock_250) begin
    logic changed;
    #0.5;
    changed = request;
    for (int comparator = 0; comparator < 6; comparator++)
      if (trim[comparator] !== trim_last[comparator]) changed = 1'b1;
    since = changed ? 0 : since + 1;
    for (int comparator = 0; comparator < 6; comparator++) begin
      trim_last[comparator] = trim[comparator];
      decisions[comparator] = active[comparator]
                            ? decision(int'(trim[comparator]), threshold[comparator], since - 2 * SETTLE - 1)
                            : 1'(since % 3 == 0);  // inactive: never decided, must not hold the count
    end
  end

  // One pass: request, then the rises until acknowledge, against 5 trials of settle, count and update.
  task automatic run_pass(input string name, input logic [5:0] mask, input int length);
    int rises;
    int code [6];
    logic [4:0] held [6];
    active      = mask;
    length_log2 = 4'(length);
    half        = 1 << (length - 1);
    for (int comparator = 0; comparator < 6; comparator++) begin
      held[comparator] = trim[comparator];
      code[comparator]   = 16;
    end
    // expected rises: each trial settles 2 SETTLE + 1 rises, counts, and updates on one more
    expected_rises = 0;
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      needed = 0;
      for (int comparator = 0; comparator < 6; comparator++)
        if (mask[comparator] && decisions_needed(code[comparator], threshold[comparator]) > needed)
          needed = decisions_needed(code[comparator], threshold[comparator]);
      expected_rises += 2 * SETTLE + 2 + needed;
      for (int comparator = 0; comparator < 6; comparator++) begin
        if (code[comparator] > threshold[comparator]) code[comparator] -= 1 << bit_index;
        if (bit_index != 0) code[comparator] += 1 << (bit_index - 1);
      end
    end
    @(negedge clock_250);
    request = 1'b1;
    @(negedge clock_250);
    request = 1'b0;
    rises = 0;
    while (!acknowledge && rises < 2000) begin
      @(negedge clock_250);
      rises++;
    end
    $display("%s: %0d rises to acknowledge (expected %0d); trims ah %0d al %0d bh %0d bl %0d d %0d s %0d",
             name, rises, expected_rises, trim[0], trim[1], trim[2], trim[3], trim[4], trim[5]);
    check({name, ": acknowledged"}, acknowledge);
    check({name, ": ends after the early counts"}, rises == expected_rises);
    for (int comparator = 0; comparator < 6; comparator++) begin
      if (mask[comparator])
        check($sformatf("%s: comparator %0d at its threshold code %0d (%0d)", name, comparator,
                        threshold[comparator], trim[comparator]), int'(trim[comparator]) == threshold[comparator]);
      else
        check($sformatf("%s: inactive comparator %0d kept", name, comparator), trim[comparator] == held[comparator]);
    end
  endtask

  initial begin
    threshold = '{0, 31, 7, 16, 15, 24};
    for (int comparator = 0; comparator < 6; comparator++) trim_last[comparator] = 5'd16;
    #12 reset_n = 1'b1;
    repeat (3) @(posedge clock_250);

    // thresholds alone, then signs alone, over 32 decisions; all six over 64
    run_pass("thresholds, 32 decisions", 6'b001111, 5);
    run_pass("signs, 32 decisions", 6'b110000, 5);
    threshold = '{9, 22, 1, 30, 17, 14};
    run_pass("all six, 64 decisions", 6'b111111, 6);

    $display("trim search checks = %0d", checks);
    $display("trim search failures = %0d", failures);
    if (failures != 0) $fatal(1, "trim search bench failed");
    $finish;
  end

endmodule
