// Two-flop synchroniser for a level or a Gray-coded bus.
module synchroniser #(
  parameter int WIDTH = 1
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic [WIDTH-1:0] source,
  output logic [WIDTH-1:0] synchronised
);

  logic [WIDTH-1:0] metastable;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      metastable   <= '0;
      synchronised <= '0;
    end else begin
      metastable   <= source;
      synchronised <= metastable;
    end
  end

endmodule
