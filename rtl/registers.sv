// Register port on clk_ref: configuration, overrides, commands and status, with refusal of illegal writes.
module registers (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        enable,
  input  logic        write,
  input  logic [4:0]  address,
  input  logic [31:0] write_data,
  output logic [31:0] read_data,
  output logic        command_start,
  output logic        command_idle,
  output logic        command_wake,
  output logic        command_soft_reset,
  output logic        command_clear_errors,
  output logic [10:0] override_enable,   // boost, band, dac, pi, vref, trims ah, al, bh, bl, d, s
  output logic [2:0]  override_boost,
  output logic [3:0]  override_band,
  output logic [3:0]  override_pi,
  output logic [2:0]  override_vref,
  output logic [11:0] override_dac,
  output logic [4:0]  override_trim [6],
  output logic [55:0] timeouts,          // steps 1 to 7 from bit 0, units of 128 cycles
  output logic [9:0]  bias_settle,
  output logic [3:0]  code_settle,
  output logic [3:0]  calibration_length,
  output logic [7:0]  walk_window,
  output logic [7:0]  band_window,
  output logic [9:0]  dac_window,
  output logic [1:0]  tolerance,
  output logic [7:0]  frequency_window,
  output logic [3:0]  frequency_threshold,
  output logic [3:0]  lock_count,
  output logic [7:0]  lock_window,
  output logic [7:0]  phase_threshold,
  output logic [3:0]  proportional_gain,
  output logic [3:0]  integral_gain,
  output logic [3:0]  frequency_gain,
  output logic [2:0]  run_vref,
  output logic [7:0]  sweep_window,
  output logic [7:0]  quadrant_threshold,
  input  logic [31:0] status,
  input  logic [31:0] error_count,
  input  logic [31:0] search_result,
  input  logic [31:0] trims_a,
  input  logic [31:0] trims_b,
  input  logic [31:0] codes
);

  // ADDRESSES
  localparam logic [4:0] ADDRESS_CONTROL          = 5'd0;
  localparam logic [4:0] ADDRESS_STATUS           = 5'd1;
  localparam logic [4:0] ADDRESS_OVERRIDE_ENABLE  = 5'd2;
  localparam logic [4:0] ADDRESS_OVERRIDE_CODES   = 5'd3;
  localparam logic [4:0] ADDRESS_OVERRIDE_DAC     = 5'd4;
  localparam logic [4:0] ADDRESS_OVERRIDE_TRIMS_A = 5'd5;
  localparam logic [4:0] ADDRESS_OVERRIDE_TRIMS_B = 5'd6;
  localparam logic [4:0] ADDRESS_TIMEOUTS_A       = 5'd7;
  localparam logic [4:0] ADDRESS_TIMEOUTS_B       = 5'd8;
  localparam logic [4:0] ADDRESS_SETTLE           = 5'd9;
  localparam logic [4:0] ADDRESS_SEARCH           = 5'd10;
  localparam logic [4:0] ADDRESS_LOCK             = 5'd11;
  localparam logic [4:0] ADDRESS_LOOP             = 5'd12;
  localparam logic [4:0] ADDRESS_SWEEP            = 5'd13;
  localparam logic [4:0] ADDRESS_ERROR_COUNT      = 5'd14;
  localparam logic [4:0] ADDRESS_SEARCH_RESULT    = 5'd15;
  localparam logic [4:0] ADDRESS_TRIMS_A          = 5'd16;
  localparam logic [4:0] ADDRESS_TRIMS_B          = 5'd17;
  localparam logic [4:0] ADDRESS_CODES            = 5'd18;

  localparam int REFUSED_BIT = 18;

  // RESET VALUES
  localparam logic [31:0] RESET_OVERRIDE_CODES   = 32'h0000_3800;  // boost 0, band 0, pi 8, vref 3
  localparam logic [31:0] RESET_TIMEOUTS_A       = 32'h1010_1004;  // dac, band, calibration, bias
  localparam logic [31:0] RESET_TIMEOUTS_B       = 32'h0080_0810;  // sweep, phase, frequency
  localparam logic [31:0] RESET_SETTLE           = 32'h0504_0040;
  localparam logic [31:0] RESET_SEARCH           = 32'h00A8_4010;
  localparam logic [31:0] RESET_LOCK             = 32'h1020_2140;
  localparam logic [31:0] RESET_LOOP             = 32'h030A_0402;
  localparam logic [31:0] RESET_SWEEP            = 32'h0000_1020;

  logic        refused;
  logic        legal;
  logic        write_cycle;

  assign write_cycle = enable && write;

  // LEGAL VALUES
  // Bits outside a register's fields must be zero; fields with a smallest legal value are listed.
  always_comb begin
    case (address)
      ADDRESS_CONTROL:
        legal = write_data[31:5] == '0 && $countones(write_data[4:0]) <= 1;
      ADDRESS_STATUS:
        legal = write_data == 32'(1) << REFUSED_BIT;
      ADDRESS_OVERRIDE_ENABLE:
        legal = write_data[31:11] == '0;
      ADDRESS_OVERRIDE_CODES:
        legal = (write_data & 32'hFFFF_8008) == '0;
      ADDRESS_OVERRIDE_DAC:
        legal = write_data[31:12] == '0;
      ADDRESS_OVERRIDE_TRIMS_A:
        legal = (write_data & 32'hE0E0_E0E0) == '0;
      ADDRESS_OVERRIDE_TRIMS_B:
        legal = (write_data & 32'hFFFF_E0E0) == '0;
      ADDRESS_TIMEOUTS_A:
        legal = write_data[7:0] != '0 && write_data[15:8] != '0
                && write_data[23:16] != '0 && write_data[31:24] != '0;
      ADDRESS_TIMEOUTS_B:
        legal = write_data[31:24] == '0 && write_data[7:0] != '0
                && write_data[15:8] != '0 && write_data[23:16] != '0;
      ADDRESS_SETTLE:
        legal = (write_data & 32'hF0F0_FC00) == '0 && write_data[9:0] != '0
                && write_data[19:16] != '0 && write_data[27:24] >= 4'd5 && write_data[27:24] <= 4'd10;
      ADDRESS_SEARCH:
        legal = (write_data & 32'hCC00_0000) == '0 && write_data[7:0] >= 8'd8
                && write_data[15:8] >= 8'd16 && write_data[25:16] >= 10'd64;
      ADDRESS_LOCK:
        legal = write_data[7:0] >= 8'd8 && write_data[15:12] != '0 && write_data[23:16] >= 8'd8;
      ADDRESS_LOOP:
        legal = (write_data & 32'hF8F0_F0F0) == '0 && write_data[3:0] <= 4'd8
                && write_data[11:8] <= 4'd12 && write_data[19:16] <= 4'd14;
      ADDRESS_SWEEP:
        legal = write_data[31:16] == '0 && write_data[7:0] != '0;
      default:
        legal = 1'b0;
    endcase
  end

  // WRITES
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      refused              <= 1'b0;
      command_start        <= 1'b0;
      command_idle         <= 1'b0;
      command_wake         <= 1'b0;
      command_soft_reset   <= 1'b0;
      command_clear_errors <= 1'b0;
      override_enable      <= 11'd0;
      {override_vref, override_pi, override_band, override_boost} <= {RESET_OVERRIDE_CODES[14:12],
          RESET_OVERRIDE_CODES[11:8], RESET_OVERRIDE_CODES[7:4], RESET_OVERRIDE_CODES[2:0]};
      override_dac         <= 12'd2048;
      for (int comparator = 0; comparator < 6; comparator++) override_trim[comparator] <= 5'd16;
      timeouts             <= {RESET_TIMEOUTS_B[23:0], RESET_TIMEOUTS_A};
      {calibration_length, code_settle, bias_settle} <= {RESET_SETTLE[27:24], RESET_SETTLE[19:16],
          RESET_SETTLE[9:0]};
      {tolerance, dac_window, band_window, walk_window} <= {RESET_SEARCH[29:28], RESET_SEARCH[25:0]};
      {phase_threshold, lock_window, lock_count, frequency_threshold, frequency_window} <= RESET_LOCK;
      {run_vref, frequency_gain, integral_gain, proportional_gain} <= {RESET_LOOP[26:24],
          RESET_LOOP[19:16], RESET_LOOP[11:8], RESET_LOOP[3:0]};
      {quadrant_threshold, sweep_window} <= RESET_SWEEP[15:0];
    end else begin
      command_start        <= 1'b0;
      command_idle         <= 1'b0;
      command_wake         <= 1'b0;
      command_soft_reset   <= 1'b0;
      command_clear_errors <= 1'b0;
      if (command_soft_reset) refused <= 1'b0;
      if (write_cycle && !legal) begin
        refused <= 1'b1;
      end else if (write_cycle) begin
        case (address)
          ADDRESS_CONTROL: begin
            command_start        <= write_data[0];
            command_idle         <= write_data[1];
            command_wake         <= write_data[2];
            command_soft_reset   <= write_data[3];
            command_clear_errors <= write_data[4];
          end
          ADDRESS_STATUS:           refused          <= 1'b0;
          ADDRESS_OVERRIDE_ENABLE:  override_enable  <= write_data[10:0];
          ADDRESS_OVERRIDE_CODES:
            {override_vref, override_pi, override_band, override_boost} <= {write_data[14:12],
                write_data[11:8], write_data[7:4], write_data[2:0]};
          ADDRESS_OVERRIDE_DAC:     override_dac     <= write_data[11:0];
          ADDRESS_OVERRIDE_TRIMS_A:
            for (int comparator = 0; comparator < 4; comparator++)
              override_trim[comparator] <= write_data[8*comparator +: 5];
          ADDRESS_OVERRIDE_TRIMS_B:
            for (int comparator = 4; comparator < 6; comparator++)
              override_trim[comparator] <= write_data[8*(comparator-4) +: 5];
          ADDRESS_TIMEOUTS_A:       timeouts[31:0]   <= write_data;
          ADDRESS_TIMEOUTS_B:       timeouts[55:32]  <= write_data[23:0];
          ADDRESS_SETTLE:
            {calibration_length, code_settle, bias_settle} <= {write_data[27:24], write_data[19:16],
                write_data[9:0]};
          ADDRESS_SEARCH:
            {tolerance, dac_window, band_window, walk_window} <= {write_data[29:28], write_data[25:0]};
          ADDRESS_LOCK:
            {phase_threshold, lock_window, lock_count, frequency_threshold, frequency_window} <= write_data;
          ADDRESS_LOOP:
            {run_vref, frequency_gain, integral_gain, proportional_gain} <= {write_data[26:24],
                write_data[19:16], write_data[11:8], write_data[3:0]};
          ADDRESS_SWEEP:            {quadrant_threshold, sweep_window} <= write_data[15:0];
          default: ;
        endcase
      end
    end
  end

  // READS
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      read_data <= 32'd0;
    end else if (enable) begin
      case (address)
        ADDRESS_STATUS:           read_data <= status | (32'(refused) << REFUSED_BIT);
        ADDRESS_OVERRIDE_ENABLE:  read_data <= {21'd0, override_enable};
        ADDRESS_OVERRIDE_CODES:
          read_data <= {17'd0, override_vref, override_pi, override_band, 1'b0, override_boost};
        ADDRESS_OVERRIDE_DAC:     read_data <= {20'd0, override_dac};
        ADDRESS_OVERRIDE_TRIMS_A:
          read_data <= {3'd0, override_trim[3], 3'd0, override_trim[2], 3'd0, override_trim[1],
                        3'd0, override_trim[0]};
        ADDRESS_OVERRIDE_TRIMS_B:
          read_data <= {19'd0, override_trim[5], 3'd0, override_trim[4]};
        ADDRESS_TIMEOUTS_A:       read_data <= timeouts[31:0];
        ADDRESS_TIMEOUTS_B:       read_data <= {8'd0, timeouts[55:32]};
        ADDRESS_SETTLE:
          read_data <= {4'd0, calibration_length, 4'd0, code_settle, 6'd0, bias_settle};
        ADDRESS_SEARCH:
          read_data <= {2'd0, tolerance, 2'd0, dac_window, band_window, walk_window};
        ADDRESS_LOCK:
          read_data <= {phase_threshold, lock_window, lock_count, frequency_threshold, frequency_window};
        ADDRESS_LOOP:
          read_data <= {5'd0, run_vref, 4'd0, frequency_gain, 4'd0, integral_gain, 4'd0, proportional_gain};
        ADDRESS_SWEEP:            read_data <= {16'd0, quadrant_threshold, sweep_window};
        ADDRESS_ERROR_COUNT:      read_data <= error_count;
        ADDRESS_SEARCH_RESULT:    read_data <= search_result;
        ADDRESS_TRIMS_A:          read_data <= trims_a;
        ADDRESS_TRIMS_B:          read_data <= trims_b;
        ADDRESS_CODES:            read_data <= codes;
        default:                  read_data <= 32'd0;
      endcase
    end
  end

endmodule
