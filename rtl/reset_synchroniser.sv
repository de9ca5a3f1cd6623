// Reset with asynchronous assertion and release synchronised to one clock.
module reset_synchroniser (
  input  logic clock,
  input  logic reset_n,
  output logic synchronised_n
);

  logic stage;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      stage          <= 1'b0;
      synchronised_n <= 1'b0;
    end else begin
      stage          <= 1'b1;
      synchronised_n <= stage;
    end
  end

endmodule
