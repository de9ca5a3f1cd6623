// Second-order loop filter: proportional path, 20-bit integrator and a sigma-delta dithered DAC code.
module loop_filter (
  input  logic        clock_word,
  input  logic        reset_n,
  input  logic [1:0]  phase_up,        // the decision pair of one word clock
  input  logic [1:0]  phase_down,
  input  logic [1:0]  frequency_up,
  input  logic [1:0]  frequency_down,
  input  logic        settings_request,
  input  logic [1:0]  settings_mode,
  input  logic        settings_load,
  input  logic [11:0] settings_dac,
  input  logic [3:0]  settings_proportional,
  input  logic [3:0]  settings_integral,
  input  logic [3:0]  settings_frequency,
  output logic        settings_acknowledge,
  output logic [11:0] dac
);

  localparam logic [1:0] MODE_HOLD      = 2'd0;
  localparam logic [1:0] MODE_FREQUENCY = 2'd1;
  localparam logic [1:0] MODE_PHASE     = 2'd2;
  localparam logic [1:0] MODE_PULL_IN   = 2'd3;  // proportional path alone, integrator held

  logic [1:0]         mode;
  logic [3:0]         proportional_shift;
  logic [3:0]         integral_shift;
  logic [3:0]         frequency_shift;
  logic signed [2:0]  phase_error;
  logic signed [2:0]  frequency_error;
  logic signed [2:0]  integrator_error;
  logic [3:0]         integrator_shift;
  logic signed [21:0] integrator_step;
  logic signed [21:0] integrator_sum;
  logic [19:0]        integrator;
  logic signed [12:0] proportional;
  logic               proportional_on;
  logic [7:0]         dither_accumulator;
  logic [8:0]         dither_sum;
  logic signed [14:0] dac_sum;

  // SETTINGS FROM THE SEQUENCER
  always_ff @(posedge clock_word or negedge reset_n) begin
    if (!reset_n) begin
      mode                 <= MODE_HOLD;
      proportional_shift   <= 4'd0;
      integral_shift       <= 4'd0;
      frequency_shift      <= 4'd0;
      settings_acknowledge <= 1'b0;
    end else begin
      settings_acknowledge <= settings_request;
      if (settings_request) begin
        mode               <= settings_mode;
        proportional_shift <= settings_proportional;
        integral_shift     <= settings_integral;
        frequency_shift    <= settings_frequency;
      end
    end
  end

  // DETECTOR SUMS
  assign phase_error = $signed({2'b00, phase_up[0]}) + $signed({2'b00, phase_up[1]})
                     - $signed({2'b00, phase_down[0]}) - $signed({2'b00, phase_down[1]});
  assign frequency_error = $signed({2'b00, frequency_up[0]}) + $signed({2'b00, frequency_up[1]})
                         - $signed({2'b00, frequency_down[0]}) - $signed({2'b00, frequency_down[1]});

  // INTEGRATOR
  // Hold and pull-in leave it where it is.
  always_comb begin
    integrator_error = 3'sd0;
    integrator_shift = integral_shift;
    if (mode == MODE_FREQUENCY) begin
      integrator_error = frequency_error;
      integrator_shift = frequency_shift;
    end else if (mode == MODE_PHASE) begin
      integrator_error = phase_error;
    end
    integrator_step = 22'(integrator_error) <<< integrator_shift;
    integrator_sum  = $signed({2'b00, integrator}) + integrator_step;
  end

  assign proportional_on = mode == MODE_PHASE || mode == MODE_PULL_IN;

  always_ff @(posedge clock_word or negedge reset_n) begin
    if (!reset_n) begin
      integrator   <= 20'h80000;
      proportional <= 13'sd0;
    end else begin
      if (settings_request && settings_load)
        integrator <= {settings_dac, 8'h00};
      else if (integrator_sum < 0)
        integrator <= 20'h00000;
      else if (integrator_sum > 22'sh0FFFFF)
        integrator <= 20'hFFFFF;
      else
        integrator <= integrator_sum[19:0];
      if (proportional_on) proportional <= 13'(phase_error) <<< proportional_shift;
      else                 proportional <= 13'sd0;
    end
  end

  // DAC CODE
  assign dither_sum = {1'b0, dither_accumulator} + {1'b0, integrator[7:0]};
  assign dac_sum    = $signed({3'b000, integrator[19:8]}) + 15'(proportional)
                    + $signed({14'd0, dither_sum[8]});

  always_ff @(posedge clock_word or negedge reset_n) begin
    if (!reset_n) begin
      dither_accumulator <= 8'd0;
      dac                <= 12'd2048;
    end else begin
      dither_accumulator <= dither_sum[7:0];
      if (dac_sum < 0)                dac <= 12'd0;
      else if (dac_sum > 15'sd4095)   dac <= 12'd4095;
      else                            dac <= dac_sum[11:0];
    end
  end

endmodule
