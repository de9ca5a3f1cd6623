// 1:2 deserialiser from demux15's 40 bits at clk250 to the 80-bit word in serial order.
module deserialiser (
  input  logic        clock_250,
  input  logic        clock_word,
  input  logic        reset_n,
  input  logic [39:0] rx_data,
  output logic [79:0] word
);

  logic [39:0] serial;
  logic [39:0] late;
  logic [39:0] early;

  // SERIAL ORDER
  // demux15 puts serial bit 8j+i of its 40 on q[5i+j].
  always_comb begin
    for (int bit_index = 0; bit_index < 40; bit_index++)
      serial[bit_index] = rx_data[5 * (bit_index % 8) + bit_index / 8];
  end

  // CAPTURE ON CLK250 RISE
  always_ff @(posedge clock_250 or negedge reset_n) begin
    if (!reset_n) begin
      late  <= '0;
      early <= '0;
    end else begin
      late  <= serial;
      early <= late;
    end
  end

  // WORD
  // clock_word rises on a clk250 fall, half a cycle after early and late settle.
  always_ff @(posedge clock_word or negedge reset_n) begin
    if (!reset_n) word <= '0;
    else          word <= {late, early};
  end

endmodule
