// Up/down counter carried from its source clock to a destination clock in Gray code.
module gray_counter_crossing #(
  parameter int WIDTH = 12
) (
  input  logic             source_clock,
  input  logic             source_reset_n,
  input  logic             up,
  input  logic             down,
  input  logic             destination_clock,
  input  logic             destination_reset_n,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] gray_synchronised;
  logic [WIDTH-1:0] decoded;

  // SOURCE SIDE
  // The counter moves by at most one a cycle, so exactly one Gray bit changes.
  always_comb begin
    binary_next = binary;
    if (up && !down) binary_next = binary + 1'b1;
    if (down && !up) binary_next = binary - 1'b1;
  end

  always_ff @(posedge source_clock or negedge source_reset_n) begin
    if (!source_reset_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // DESTINATION SIDE
  synchroniser #(.WIDTH(WIDTH)) gray_synchroniser (
    .clock        (destination_clock),
    .reset_n      (destination_reset_n),
    .source       (gray),
    .synchronised (gray_synchronised)
  );

  always_comb begin
    decoded[WIDTH-1] = gray_synchronised[WIDTH-1];
    for (int bit_index = WIDTH - 2; bit_index >= 0; bit_index--)
      decoded[bit_index] = decoded[bit_index+1] ^ gray_synchronised[bit_index];
  end

  always_ff @(posedge destination_clock or negedge destination_reset_n) begin
    if (!destination_reset_n) count <= '0;
    else                      count <= decoded;
  end

endmodule
