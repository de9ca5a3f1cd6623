// Word clock at half of clk250, toggled on the falling edge of clk250.
module word_clock_divider (
  input  logic clock_250,
  input  logic reset_n,
  output logic clock_word
);

  // Toggled on the falling edge so that every clock_word edge sits half a clk250
  // cycle away from the rising edge that launches the clk250 registers it reads.
  always_ff @(negedge clock_250 or negedge reset_n) begin
    if (!reset_n) clock_word <= 1'b0;
    else          clock_word <= ~clock_word;
  end

endmodule
