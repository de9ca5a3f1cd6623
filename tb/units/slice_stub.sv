// Behavioural stand-in of the slice for the unit benches: VCO, baseband phasor, comparators and data.
`timescale 1ns / 1fs
module slice_stub #(
  parameter bit  RUNNING       = 1'b1,    // 0: the VCO never starts
  parameter real BAND_ZERO_GHZ = 3.958,   // VCO at band 0, DAC 2048
  parameter real BAND_RATIO    = 1.0327,  // one band up
  parameter real DAC_SLOPE     = 17.0e-6, // relative frequency a DAC code
  parameter real DATA_PPM      = 0.0,     // data rate against 20 x 250 MHz
  parameter real AMPLITUDE     = 0.030,   // V, a and b
  parameter real NOISE         = 0.002,   // V, uniform, at each comparator
  parameter real TRIM_STEP     = 0.0024,  // V a trim code
  parameter real OFFSET_AH     = 0.0,
  parameter real OFFSET_AL     = 0.0,
  parameter real OFFSET_BH     = 0.0,
  parameter real OFFSET_BL     = 0.0,
  parameter real OFFSET_D      = 0.0,
  parameter real OFFSET_S      = 0.0,
  parameter real CLK_TO_Q      = 1.3      // ns, comparator q after the clk250 rise (schematic, tt)
) (
  input  logic        pd,
  input  logic        rx_rstn,
  input  logic [2:0]  boost,
  input  logic        squelch,
  input  logic [3:0]  band,
  input  logic [11:0] dac,
  input  logic [3:0]  pi_code,
  input  logic [2:0]  vref_code,
  input  logic [4:0]  trim_ah,
  input  logic [4:0]  trim_al,
  input  logic [4:0]  trim_bh,
  input  logic [4:0]  trim_bl,
  input  logic [4:0]  trim_d,
  input  logic [4:0]  trim_s,
  output logic        clk250,
  output logic [39:0] rx_data,
  output logic        cmp_ah,
  output logic        cmp_al,
  output logic        cmp_bh,
  output logic        cmp_bl,
  output logic        cmp_d,
  output logic        cmp_s,
  output real         frequency_ghz,
  output real         frequency_highest_ghz
);

  localparam real PI = 3.141592653589793;

  real        angle = 0.0;          // u = a + jb turns at the VCO frequency less the data's half rate
  real        last_edge = 0.0;
  real        a;
  real        b;
  real        vref;
  logic [6:0] prbs = 7'h7F;
  int         seed = 7;
  logic [39:0] serial;

  assign frequency_ghz = BAND_ZERO_GHZ * (BAND_RATIO ** band) * (1.0 + DAC_SLOPE * (real'(dac) - 2048.0));
  assign vref = (real'(vref_code) + 1.0) * 0.004;

  initial frequency_highest_ghz = 0.0;

  function automatic real noise();
    return NOISE * real'($random(seed)) / 2147483648.0;
  endfunction

  // VCO AND CLK250
  // clk250 is CK/20; demux15 holds it high while in reset or powered down.
  initial begin
    clk250 = 1'b1;
    forever begin
      if (pd || !rx_rstn || !RUNNING) begin
        clk250 = 1'b1;
        #1;
        last_edge = $realtime;
      end else begin
        #(10.0 / frequency_ghz) clk250 = 1'b0;
        #(10.0 / frequency_ghz) clk250 = 1'b1;
      end
    end
  end

  always @(posedge clk250) begin
    if (frequency_ghz > frequency_highest_ghz) frequency_highest_ghz = frequency_ghz;
  end

  // COMPARATORS
  // Decided on the clk250 rise; q settles a clock-to-q delay later and holds until the same
  // delay after the next rise (the comparator's SR latch holds it through the reset half).
  always @(posedge clk250) begin
    angle = angle + 2.0 * PI * (frequency_ghz - 5.0 * (1.0 + DATA_PPM * 1.0e-6)) * ($realtime - last_edge);
    angle = angle - 2.0 * PI * $floor(angle / (2.0 * PI));
    last_edge = $realtime;
    a = squelch ? 0.0 : AMPLITUDE * $cos(angle);
    b = squelch ? 0.0 : AMPLITUDE * $sin(angle);
    cmp_ah <= #(CLK_TO_Q) a + noise() > vref - TRIM_STEP * (real'(trim_ah) - 16.0) + OFFSET_AH;
    cmp_al <= #(CLK_TO_Q) -a + noise() > vref - TRIM_STEP * (real'(trim_al) - 16.0) + OFFSET_AL;
    cmp_bh <= #(CLK_TO_Q) b + noise() > vref - TRIM_STEP * (real'(trim_bh) - 16.0) + OFFSET_BH;
    cmp_bl <= #(CLK_TO_Q) -b + noise() > vref - TRIM_STEP * (real'(trim_bl) - 16.0) + OFFSET_BL;
    cmp_d  <= #(CLK_TO_Q) a - b + noise() > -TRIM_STEP * (real'(trim_d) - 16.0) + OFFSET_D;
    cmp_s  <= #(CLK_TO_Q) a + b + noise() > -TRIM_STEP * (real'(trim_s) - 16.0) + OFFSET_S;
  end

  // DATA
  // PRBS7 in demux15's order (serial bit 8j+i on q[5i+j]). The sampling phase is good
  // for boost 2 to 4 only: interpolator codes 6 to 9 at boost 2, 4 to 12 at boost 3,
  // 5 to 10 at boost 4. Elsewhere one bit of every 40 is wrong.
  always @(negedge clk250) begin
    for (int bit_index = 0; bit_index < 40; bit_index++) begin
      serial[bit_index] = prbs[6] ^ prbs[5];
      prbs = {prbs[5:0], serial[bit_index]};
    end
    if (!((boost == 3'd2 && pi_code >= 4'd6 && pi_code <= 4'd9)
          || (boost == 3'd3 && pi_code >= 4'd4 && pi_code <= 4'd12)
          || (boost == 3'd4 && pi_code >= 4'd5 && pi_code <= 4'd10)))
      serial[17] = ~serial[17];
    for (int bit_index = 0; bit_index < 40; bit_index++)
      rx_data[5 * (bit_index % 8) + bit_index / 8] <= serial[bit_index];
  end

endmodule
