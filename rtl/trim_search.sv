// Five-bit binary trim search of the active comparators on clk250, one pass of the offset calibration.
module trim_search (
  input  logic       clock_250,
  input  logic       reset_n,
  input  logic [5:0] decisions,        // ah, al, bh, bl, d, s from bit 0, captured a cycle after the decision
  input  logic       request,
  input  logic [5:0] active,
  input  logic [3:0] length_log2,
  input  logic [3:0] settle,           // clk_ref cycles
  output logic       acknowledge,
  output logic [4:0] trim [6]
);

  typedef enum logic [1:0] {
    STATE_IDLE,
    STATE_SETTLE,
    STATE_COUNT
  } state_type;

  state_type   state;
  logic [2:0]  bit_index;
  logic [4:0]  wait_count;
  logic [10:0] half;
  logic [10:0] ones [6];
  logic [10:0] zeros [6];
  logic [5:0]  more_than_half;
  logic [5:0]  decided;

  assign half = 11'd1 << (length_log2 - 4'd1);

  // EARLY END OF A COUNT
  // More than half ones is certain once half plus one are ones, and at most half once half are
  // zeros, so each count ends with the answer the whole count gives.
  always_comb begin
    for (int comparator = 0; comparator < 6; comparator++) begin
      more_than_half[comparator] = ones[comparator] > half;
      decided[comparator]        = !active[comparator] || more_than_half[comparator] || zeros[comparator] >= half;
    end
  end

  always_ff @(posedge clock_250 or negedge reset_n) begin
    if (!reset_n) begin
      state       <= STATE_IDLE;
      bit_index   <= 3'd4;
      wait_count  <= 5'd0;
      acknowledge <= 1'b0;
      for (int comparator = 0; comparator < 6; comparator++) begin
        trim[comparator]  <= 5'd16;
        ones[comparator]  <= 11'd0;
        zeros[comparator] <= 11'd0;
      end
    end else begin
      acknowledge <= 1'b0;
      if (request) begin
        for (int comparator = 0; comparator < 6; comparator++)
          if (active[comparator]) trim[comparator] <= 5'd16;
        bit_index  <= 3'd4;
        wait_count <= {settle, 1'b0};
        state      <= STATE_SETTLE;
      end else begin
        case (state)
          // A trim code settles for twice the code settle in clk250 cycles, at least the code
          // settle's time while clk250 runs at 250 MHz or slower (band 0 at every corner); the
          // decisions counted are those made after it.
          STATE_SETTLE: begin
            for (int comparator = 0; comparator < 6; comparator++) begin
              ones[comparator]  <= 11'd0;
              zeros[comparator] <= 11'd0;
            end
            if (wait_count != 5'd0) wait_count <= wait_count - 5'd1;
            else                    state <= STATE_COUNT;
          end

          // MORE THAN HALF ONES MOVES THE CODE DOWN
          STATE_COUNT: begin
            if (&decided) begin
              for (int comparator = 0; comparator < 6; comparator++) begin
                if (active[comparator]) begin
                  if (more_than_half[comparator]) trim[comparator][bit_index] <= 1'b0;
                  if (bit_index != 3'd0) trim[comparator][bit_index-1] <= 1'b1;
                end
              end
              if (bit_index != 3'd0) begin
                bit_index  <= bit_index - 3'd1;
                wait_count <= {settle, 1'b0};
                state      <= STATE_SETTLE;
              end else begin
                acknowledge <= 1'b1;
                state       <= STATE_IDLE;
              end
            end else begin
              for (int comparator = 0; comparator < 6; comparator++) begin
                ones[comparator]  <= ones[comparator] + 11'(decisions[comparator]);
                zeros[comparator] <= zeros[comparator] + 11'(!decisions[comparator]);
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
