// Self-synchronising PRBS7 (x^7 + x^6 + 1) checker on the received word.
module prbs_checker (
  input  logic        clock_word,
  input  logic        reset_n,
  input  logic [79:0] word,
  input  logic        window_request,
  input  logic [7:0]  window_words,
  output logic        window_acknowledge,
  output logic [15:0] window_errors,
  input  logic        snapshot_request,
  input  logic        snapshot_clear,
  output logic        snapshot_acknowledge,
  output logic [31:0] snapshot_errors
);

  // Words still in the pipeline when a window is requested: word, error bits, group counts, word count.
  localparam logic [2:0] PIPELINE_WORDS = 3'd4;

  logic [6:0]  history;
  logic [86:0] stream;
  logic [79:0] error_bits;
  logic [3:0]  group_sum [10];
  logic [3:0]  group_count [10];
  logic [6:0]  word_errors;
  logic [6:0]  word_errors_sum;
  logic [2:0]  skip;
  logic [7:0]  remaining;
  logic        counting;
  logic [31:0] running_errors;
  logic [16:0] window_sum;
  logic [32:0] running_sum;

  // ERROR BITS
  // Each bit is predicted from the received bits 6 and 7 earlier, so one wrong bit counts up to three times.
  assign stream = {word, history};

  always_ff @(posedge clock_word or negedge reset_n) begin
    if (!reset_n) begin
      history    <= '0;
      error_bits <= '0;
    end else begin
      history <= word[79:73];
      for (int bit_index = 0; bit_index < 80; bit_index++)
        error_bits[bit_index] <= stream[bit_index+7] ^ stream[bit_index+1] ^ stream[bit_index];
    end
  end

  // COUNT A WORD
  always_comb begin
    for (int group = 0; group < 10; group++) begin
      group_sum[group] = 4'd0;
      for (int bit_index = 0; bit_index < 8; bit_index++)
        group_sum[group] = group_sum[group] + 4'(error_bits[8*group+bit_index]);
    end
  end

  always_ff @(posedge clock_word or negedge reset_n) begin
    if (!reset_n) begin
      for (int group = 0; group < 10; group++) group_count[group] <= 4'd0;
    end else begin
      for (int group = 0; group < 10; group++) group_count[group] <= group_sum[group];
    end
  end

  always_comb begin
    word_errors_sum = 7'd0;
    for (int group = 0; group < 10; group++)
      word_errors_sum = word_errors_sum + 7'(group_count[group]);
  end

  always_ff @(posedge clock_word or negedge reset_n) begin
    if (!reset_n) word_errors <= 7'd0;
    else          word_errors <= word_errors_sum;
  end

  // WINDOW FOR THE SWEEP
  assign window_sum = {1'b0, window_errors} + 17'(word_errors);

  always_ff @(posedge clock_word or negedge reset_n) begin
    if (!reset_n) begin
      skip               <= 3'd0;
      remaining          <= 8'd0;
      counting           <= 1'b0;
      window_errors      <= 16'd0;
      window_acknowledge <= 1'b0;
    end else begin
      window_acknowledge <= 1'b0;
      if (window_request) begin
        skip          <= PIPELINE_WORDS;
        remaining     <= window_words;
        counting      <= 1'b1;
        window_errors <= 16'd0;
      end else if (counting) begin
        if (skip != 3'd0) begin
          skip <= skip - 3'd1;
        end else begin
          window_errors <= window_sum[16] ? 16'hFFFF : window_sum[15:0];
          remaining     <= remaining - 8'd1;
          if (remaining == 8'd1) begin
            counting           <= 1'b0;
            window_acknowledge <= 1'b1;
          end
        end
      end
    end
  end

  // RUNNING COUNT
  assign running_sum = {1'b0, running_errors} + 33'(word_errors);

  always_ff @(posedge clock_word or negedge reset_n) begin
    if (!reset_n) begin
      running_errors       <= 32'd0;
      snapshot_errors      <= 32'd0;
      snapshot_acknowledge <= 1'b0;
    end else begin
      snapshot_acknowledge <= snapshot_request;
      if (snapshot_request && snapshot_clear) begin
        running_errors  <= 32'd0;
        snapshot_errors <= 32'd0;
      end else begin
        running_errors <= running_sum[32] ? 32'hFFFF_FFFF : running_sum[31:0];
        if (snapshot_request) snapshot_errors <= running_errors;
      end
    end
  end

endmodule
