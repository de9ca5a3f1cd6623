// Phase and frequency decisions from the six comparators, one decision a clk250 cycle.
module phase_frequency_decoder #(
  parameter bit POLARITY = 1'b0
) (
  input  logic       clock_250,
  input  logic       reset_n,
  input  logic [5:0] comparators,  // ah, al, bh, bl, d, s from bit 0
  output logic [5:0] decisions,
  output logic [1:0] phase_up,       // bit 1 the latest decision, bit 0 the one before
  output logic [1:0] phase_down,
  output logic [1:0] frequency_up,
  output logic [1:0] frequency_down,
  output logic       diagonal,         // u in quadrant 1 or 3, where the loop holds it
  output logic       antidiagonal      // u in quadrant 2 or 4
);

  logic       above_a;
  logic       below_a;
  logic       above_b;
  logic       below_b;
  logic       difference;
  logic       sum;
  logic       phase_kept;
  logic       phase_error;
  logic       frequency_kept;
  logic       same_sign;
  logic       u_antidiagonal;
  logic [1:0] quadrant;
  logic [1:0] quadrant_last;
  logic [1:0] quadrant_step;
  logic       counterclockwise;
  logic       clockwise;

  // CAPTURE ON THE NEXT CLK250 RISE
  // Each comparator's q settles up to 2.5 ns after the rise that starts its decision (past the fall).
  always_ff @(posedge clock_250 or negedge reset_n) begin
    if (!reset_n) decisions <= '0;
    else          decisions <= comparators;
  end

  assign {sum, difference, below_b, above_b, below_a, above_a} = decisions;

  // PHASE
  // sgn(a - b) sgn(a + b) is +1 when |a| > |b|; kept unless a and b are both in the dead zone.
  assign phase_kept  = above_a | below_a | above_b | below_b;
  assign phase_error = difference ~^ sum;

  // FREQUENCY
  // Steps between the quadrants of u squared (0 to 3, counter-clockwise), whose real part
  // is sgn(a - b) sgn(a + b) and imaginary part sgn(a) sgn(b): the data's random sign turns
  // u by half a turn and leaves u squared alone, so steps of u itself count the data, not
  // the frequency. a and b must both be known.
  assign frequency_kept   = (above_a ^ below_a) & (above_b ^ below_b);
  assign same_sign        = above_a ~^ above_b;
  assign quadrant         = {!same_sign, phase_error ^ same_sign};
  assign u_antidiagonal   = above_a ^ above_b;
  assign quadrant_step    = quadrant - quadrant_last;
  assign counterclockwise = frequency_kept && quadrant_step == 2'd1;
  assign clockwise        = frequency_kept && quadrant_step == 2'd3;

  // DECISIONS
  // POLARITY 1: a counter-clockwise step of u raises the DAC and |a| > |b| lowers it.
  always_ff @(posedge clock_250 or negedge reset_n) begin
    if (!reset_n) begin
      quadrant_last  <= 2'd0;
      phase_up       <= 2'b00;
      phase_down     <= 2'b00;
      frequency_up   <= 2'b00;
      frequency_down <= 2'b00;
      diagonal       <= 1'b0;
      antidiagonal   <= 1'b0;
    end else begin
      if (frequency_kept) quadrant_last <= quadrant;
      phase_up       <= {phase_kept && (phase_error ^ POLARITY), phase_up[1]};
      phase_down     <= {phase_kept && !(phase_error ^ POLARITY), phase_down[1]};
      frequency_up   <= {POLARITY ? counterclockwise : clockwise, frequency_up[1]};
      frequency_down <= {POLARITY ? clockwise : counterclockwise, frequency_down[1]};
      diagonal       <= frequency_kept && !u_antidiagonal;
      antidiagonal   <= frequency_kept && u_antidiagonal;
    end
  end

endmodule
