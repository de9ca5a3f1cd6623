// Binary trim search of the six comparators' offsets with the CTLE squelched.
module offset_calibration (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        run,
  input  logic [3:0]  settle,
  output logic        count_start,
  input  logic        count_busy,
  input  logic        count_done,
  input  logic [5:0]  more_than_half,   // ah, al, bh, bl, d, s from bit 0
  output logic [2:0]  vref_code,
  output logic [4:0]  trim [6],
  output logic        done,
  output logic [5:0]  failed
);

  typedef enum logic [2:0] {
    STATE_IDLE,
    STATE_SETTLE,
    STATE_COUNT,
    STATE_WAIT,
    STATE_NEXT,
    STATE_FINISH,
    STATE_DONE
  } state_type;

  localparam logic [5:0] THRESHOLDS = 6'b001111;
  localparam logic [5:0] SIGNS      = 6'b110000;

  state_type   state;
  logic [1:0]  pass;       // 0: thresholds at VREF 0, 1: thresholds at VREF 2, 2: signs at VREF 3
  logic [2:0]  bit_index;
  logic [7:0]  wait_count;
  logic [5:0]  active;
  logic [4:0]  first [4];  // result at VREF 0
  logic signed [7:0] centred [4];

  assign active = (pass == 2'd2) ? SIGNS : THRESHOLDS;

  always_comb begin
    case (pass)
      2'd0:    vref_code = 3'd0;
      2'd1:    vref_code = 3'd2;
      default: vref_code = 3'd3;
    endcase
  end

  // COMBINED THRESHOLD CODE
  // t0 - (t2 - t0) / 2 rounded half up, from the searches at VREF 0 and VREF 2.
  always_comb begin
    for (int comparator = 0; comparator < 4; comparator++)
      centred[comparator] = (8'sd3 * $signed({3'b000, first[comparator]})
                             - $signed({3'b000, trim[comparator]}) + 8'sd1) >>> 1;
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state       <= STATE_IDLE;
      pass        <= 2'd0;
      bit_index   <= 3'd4;
      wait_count  <= 8'd0;
      count_start <= 1'b0;
      done        <= 1'b0;
      failed      <= 6'd0;
      for (int comparator = 0; comparator < 6; comparator++) trim[comparator] <= 5'd16;
      for (int comparator = 0; comparator < 4; comparator++) first[comparator] <= 5'd16;
    end else begin
      count_start <= 1'b0;
      if (!run) begin
        state <= STATE_IDLE;
      end else begin
        case (state)
          STATE_IDLE: begin
            pass       <= 2'd0;
            bit_index  <= 3'd4;
            done       <= 1'b0;
            failed     <= 6'd0;
            for (int comparator = 0; comparator < 6; comparator++) trim[comparator] <= 5'd16;
            wait_count <= {1'b0, settle, 3'd0};
            state      <= STATE_SETTLE;
          end

          STATE_SETTLE: begin
            if (wait_count != 8'd0) wait_count <= wait_count - 8'd1;
            else if (!count_busy)   state <= STATE_COUNT;
          end

          STATE_COUNT: begin
            count_start <= 1'b1;
            state       <= STATE_WAIT;
          end

          // MORE THAN HALF ONES MOVES THE CODE DOWN
          STATE_WAIT: begin
            if (count_done) begin
              for (int comparator = 0; comparator < 6; comparator++) begin
                if (active[comparator]) begin
                  if (more_than_half[comparator]) trim[comparator][bit_index] <= 1'b0;
                  if (bit_index != 3'd0) trim[comparator][bit_index-1] <= 1'b1;
                end
              end
              state <= STATE_NEXT;
            end
          end

          STATE_NEXT: begin
            wait_count <= {4'd0, settle};
            if (bit_index != 3'd0) begin
              bit_index <= bit_index - 3'd1;
              state     <= STATE_SETTLE;
            end else begin
              // A search that ends at either end of the trim range has not found the offset.
              for (int comparator = 0; comparator < 6; comparator++)
                if (active[comparator] && (trim[comparator] == 5'd0 || trim[comparator] == 5'd31))
                  failed[comparator] <= 1'b1;
              // A new VREF code settles for eight times a trim code.
              bit_index  <= 3'd4;
              wait_count <= {1'b0, settle, 3'd0};
              if (pass == 2'd0) begin
                for (int comparator = 0; comparator < 4; comparator++) begin
                  first[comparator] <= trim[comparator];
                  trim[comparator]  <= 5'd16;
                end
                pass  <= 2'd1;
                state <= STATE_SETTLE;
              end else if (pass == 2'd1) begin
                pass  <= 2'd2;
                state <= STATE_SETTLE;
              end else begin
                state <= STATE_FINISH;
              end
            end
          end

          STATE_FINISH: begin
            for (int comparator = 0; comparator < 4; comparator++) begin
              if (centred[comparator] < 0 || centred[comparator] > 8'sd31)
                failed[comparator] <= 1'b1;
              else
                trim[comparator] <= centred[comparator][4:0];
            end
            state <= STATE_DONE;
          end

          STATE_DONE: done <= 1'b1;

          default: state <= STATE_IDLE;
        endcase
      end
    end
  end

endmodule
