// Counts the ones of each comparator over a power-of-two number of decisions for the offset trim search.
module ones_counter (
  input  logic       clock_250,
  input  logic       reset_n,
  input  logic [5:0] decisions,
  input  logic       request,
  input  logic [3:0] length_log2,
  output logic       acknowledge,
  output logic [5:0] more_than_half
);

  logic [10:0] ones [6];
  logic [10:0] taken;
  logic [10:0] length;
  logic        counting;
  logic        finishing;

  assign length = 11'd1 << length_log2;

  always_ff @(posedge clock_250 or negedge reset_n) begin
    if (!reset_n) begin
      for (int comparator = 0; comparator < 6; comparator++) ones[comparator] <= 11'd0;
      taken          <= 11'd0;
      counting       <= 1'b0;
      finishing      <= 1'b0;
      acknowledge    <= 1'b0;
      more_than_half <= 6'd0;
    end else begin
      acknowledge <= 1'b0;
      finishing   <= 1'b0;
      if (request) begin
        for (int comparator = 0; comparator < 6; comparator++) ones[comparator] <= 11'd0;
        taken    <= 11'd0;
        counting <= 1'b1;
      end else if (counting) begin
        for (int comparator = 0; comparator < 6; comparator++)
          ones[comparator] <= ones[comparator] + 11'(decisions[comparator]);
        taken <= taken + 11'd1;
        if (taken + 11'd1 == length) begin
          counting  <= 1'b0;
          finishing <= 1'b1;
        end
      end
      if (finishing) begin
        for (int comparator = 0; comparator < 6; comparator++)
          more_than_half[comparator] <= ones[comparator] > (length >> 1);
        acknowledge <= 1'b1;
      end
    end
  end

endmodule
