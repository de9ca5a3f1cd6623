// Offset calibration of the six comparators with the CTLE squelched: three trim search passes and their results.
module offset_calibration (
  input  logic        clock,
  input  logic        reset_n,
  input  logic        run,
  input  logic [3:0]  settle,
  input  logic [2:0]  vref_applied,     // the VREF code at the comparators, a cycle after vref_code
  output logic        search_start,
  input  logic        search_busy,
  input  logic        search_done,
  input  logic [4:0]  search_trim [6],  // held by the pass's search once it is done
  output logic [5:0]  active,
  output logic        searching,        // the pass's search drives the active comparators' trims
  output logic [2:0]  vref_code,
  output logic [4:0]  trim [6],
  output logic        done,
  output logic [5:0]  failed
);

  typedef enum logic [2:0] {
    STATE_IDLE,
    STATE_SETTLE,
    STATE_START,
    STATE_WAIT,
    STATE_FINISH,
    STATE_DONE
  } state_type;

  localparam logic [5:0] THRESHOLDS = 6'b001111;
  localparam logic [5:0] SIGNS      = 6'b110000;

  state_type   state;
  logic [1:0]  pass;       // 0: thresholds at VREF 0, 1: thresholds at VREF 2, 2: signs at VREF 3
  logic [7:0]  wait_count;
  logic [7:0]  vref_age;   // cycles since the applied VREF code last changed, saturating
  logic [2:0]  vref_last;
  logic        vref_settled;
  logic [4:0]  first [4];  // result at VREF 0
  logic signed [7:0] centred [4];

  assign active       = (pass == 2'd2) ? SIGNS : THRESHOLDS;
  assign vref_settled = vref_applied == vref_last && vref_age >= {1'b0, settle, 3'd0};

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

  // A new VREF code settles for eight times a trim code, counted from its change. The sequencer
  // applies VREF code 0 through the bias step before calibration, so the first pass need not wait.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      vref_last <= 3'd0;
      vref_age  <= 8'd0;
    end else begin
      vref_last <= vref_applied;
      if (vref_applied != vref_last) vref_age <= 8'd0;
      else if (vref_age != 8'hFF)    vref_age <= vref_age + 8'd1;
    end
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state        <= STATE_IDLE;
      pass         <= 2'd0;
      wait_count   <= 8'd0;
      search_start <= 1'b0;
      searching    <= 1'b0;
      done         <= 1'b0;
      failed       <= 6'd0;
      for (int comparator = 0; comparator < 6; comparator++) trim[comparator] <= 5'd16;
      for (int comparator = 0; comparator < 4; comparator++) first[comparator] <= 5'd16;
    end else begin
      search_start <= 1'b0;
      if (!run) begin
        state     <= STATE_IDLE;
        pass      <= 2'd0;
        searching <= 1'b0;
      end else begin
        case (state)
          STATE_IDLE: begin
            pass       <= 2'd0;
            done       <= 1'b0;
            failed     <= 6'd0;
            for (int comparator = 0; comparator < 6; comparator++) trim[comparator] <= 5'd16;
            wait_count <= 8'd1;
            state      <= STATE_SETTLE;
          end

          // The wait covers the cycle the pass's VREF code takes to be applied.
          STATE_SETTLE: begin
            if (wait_count != 8'd0)                wait_count <= wait_count - 8'd1;
            else if (vref_settled && !search_busy) state <= STATE_START;
          end

          STATE_START: begin
            search_start <= 1'b1;
            searching    <= 1'b1;
            state        <= STATE_WAIT;
          end

          // The search holds its codes once done: take them and hand the trims back.
          STATE_WAIT: begin
            if (search_done) begin
              searching <= 1'b0;
              for (int comparator = 0; comparator < 6; comparator++) begin
                if (active[comparator]) begin
                  trim[comparator] <= search_trim[comparator];
                  // A search that ends at either end of the trim range has not found the offset.
                  if (search_trim[comparator] == 5'd0 || search_trim[comparator] == 5'd31)
                    failed[comparator] <= 1'b1;
                end
              end
              wait_count <= 8'd1;
              if (pass == 2'd0) begin
                for (int comparator = 0; comparator < 4; comparator++) first[comparator] <= search_trim[comparator];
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
