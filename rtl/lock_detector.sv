// Windowed checks of the frequency detector's net steps, the phase detector's mean and u's quadrants.
module lock_detector (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        run,
  input  logic        check_phase,       // 0: frequency window only, 1: lock window
  input  logic [7:0]  frequency_window,
  input  logic [3:0]  frequency_threshold,
  input  logic [7:0]  lock_window,
  input  logic [7:0]  phase_threshold,
  input  logic [7:0]  quadrant_threshold,
  input  logic [11:0] phase_count,
  input  logic [11:0] frequency_count,
  input  logic [11:0] quadrant_count,
  output logic        window_done,
  output logic        window_good
);

  logic               open;
  logic [7:0]         window_left;
  logic [11:0]        phase_start;
  logic [11:0]        frequency_start;
  logic [11:0]        quadrant_start;
  logic signed [11:0] quadrant_change;
  logic signed [11:0] phase_change;
  logic signed [11:0] frequency_change;
  logic [11:0]        phase_magnitude;
  logic [11:0]        frequency_magnitude;

  assign phase_change        = $signed(phase_count - phase_start);
  assign frequency_change    = $signed(frequency_count - frequency_start);
  assign quadrant_change     = $signed(quadrant_count - quadrant_start);
  assign phase_magnitude     = phase_change < 0 ? 12'(-phase_change) : 12'(phase_change);
  assign frequency_magnitude = frequency_change < 0 ? 12'(-frequency_change) : 12'(frequency_change);

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      open            <= 1'b0;
      window_left     <= 8'd0;
      phase_start     <= 12'd0;
      frequency_start <= 12'd0;
      quadrant_start  <= 12'd0;
      window_done     <= 1'b0;
      window_good     <= 1'b0;
    end else begin
      window_done <= 1'b0;
      if (!run) begin
        open <= 1'b0;
      end else if (!open) begin
        open            <= 1'b1;
        phase_start     <= phase_count;
        frequency_start <= frequency_count;
        quadrant_start  <= quadrant_count;
        window_left     <= check_phase ? lock_window : frequency_window;
      end else if (window_left != 8'd1) begin
        window_left <= window_left - 8'd1;
      end else begin
        // A slipping phase also averages the PD to zero; at lock u stays in quadrants 1 and 3.
        // The lock window leaves the FD out: at lock it still counts the baseband's own turning
        // (a CTLE spectrum falling across the LO), about one step a window on the measured tt
        // pulses, and a slip unbalances the PD in one of two windows in a row.
        open        <= 1'b0;
        window_done <= 1'b1;
        window_good <= check_phase ? phase_magnitude <= {4'd0, phase_threshold}
                                     && quadrant_change >= $signed({4'd0, quadrant_threshold})
                                   : frequency_magnitude <= {8'd0, frequency_threshold};
      end
    end
  end

endmodule
