// Toggle request and acknowledge between two clocks, for values held static while it is busy.
module request_crossing (
  input  logic source_clock,
  input  logic source_reset_n,
  input  logic clear,
  input  logic start,
  output logic busy,
  output logic done,
  input  logic destination_clock,
  input  logic destination_reset_n,
  output logic request,
  input  logic acknowledge
);

  logic request_toggle;
  logic acknowledge_synchronised;
  logic busy_previous;
  logic request_synchronised;
  logic request_previous;
  logic acknowledge_toggle;

  // SOURCE SIDE
  // The values that go with a request stay unchanged from start until done: the
  // destination latches them on its request pulse, two of its cycles after the toggle.
  assign busy = request_toggle != acknowledge_synchronised;

  always_ff @(posedge source_clock or negedge source_reset_n) begin
    if (!source_reset_n) begin
      request_toggle <= 1'b0;
      busy_previous  <= 1'b0;
      done           <= 1'b0;
    end else if (clear) begin
      request_toggle <= 1'b0;
      busy_previous  <= 1'b0;
      done           <= 1'b0;
    end else begin
      if (start && !busy) request_toggle <= ~request_toggle;
      busy_previous <= busy;
      done          <= busy_previous && !busy;
    end
  end

  synchroniser acknowledge_synchroniser (
    .clock        (source_clock),
    .reset_n      (source_reset_n),
    .source       (acknowledge_toggle),
    .synchronised (acknowledge_synchronised)
  );

  // DESTINATION SIDE
  synchroniser request_synchroniser (
    .clock        (destination_clock),
    .reset_n      (destination_reset_n),
    .source       (request_toggle),
    .synchronised (request_synchronised)
  );

  always_ff @(posedge destination_clock or negedge destination_reset_n) begin
    if (!destination_reset_n) begin
      request_previous   <= 1'b0;
      acknowledge_toggle <= 1'b0;
    end else begin
      request_previous <= request_synchronised;
      if (acknowledge) acknowledge_toggle <= ~acknowledge_toggle;
    end
  end

  assign request = request_synchronised != request_previous;

endmodule
