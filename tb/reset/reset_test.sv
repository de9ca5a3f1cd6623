// Reset bench: every output bit of alfiq_logic must be known once reset has propagated.
`timescale 1ns / 1ps
module reset_test;

  localparam int OUTPUT_BITS = 1 + 1 + 3 + 1 + 4 + 12 + 4 + 3 + 30 + 1 + 80 + 1 + 32;

  logic        clk_ref = 1'b0;
  logic        clk250 = 1'b1;
  logic        rst_n = 1'b0;
  logic [39:0] rx_data = '0;
  logic        cmp_ah = 1'b0;
  logic        cmp_al = 1'b0;
  logic        cmp_bh = 1'b0;
  logic        cmp_bl = 1'b0;
  logic        cmp_d = 1'b0;
  logic        cmp_s = 1'b0;
  logic        reg_en = 1'b0;
  logic        reg_we = 1'b0;
  logic [4:0]  reg_addr = '0;
  logic [31:0] reg_wdata = '0;
  logic        pd;
  logic        rx_rstn;
  logic [2:0]  boost;
  logic        squelch;
  logic [3:0]  band;
  logic [11:0] dac;
  logic [3:0]  pi_code;
  logic [2:0]  vref_code;
  logic [4:0]  trim_ah;
  logic [4:0]  trim_al;
  logic [4:0]  trim_bh;
  logic [4:0]  trim_bl;
  logic [4:0]  trim_d;
  logic [4:0]  trim_s;
  logic        clk_word;
  logic [79:0] word;
  logic        locked;
  logic [31:0] reg_rdata;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  logic                   sampling = 1'b0;
  logic [31:0]            random_state = 32'h1234_5678;

  alfiq_logic logic_under_test (.*);

  assign outputs = {pd, rx_rstn, boost, squelch, band, dac, pi_code, vref_code, trim_ah, trim_al,
                    trim_bh, trim_bl, trim_d, trim_s, clk_word, word, locked, reg_rdata};

  // CLOCKS
  always #4 clk_ref = ~clk_ref;
  always #2 clk250 = ~clk250;

  // INPUTS
  // Known pseudo-random data and comparator decisions, launched on clk250 fall.
  always @(negedge clk250) begin
    random_state <= {random_state[30:0], random_state[31] ^ random_state[21] ^ random_state[1] ^ random_state[0]};
    rx_data      <= {random_state[7:0], random_state, 8'h00} ^ {8'h00, random_state};
    {cmp_ah, cmp_al, cmp_bh, cmp_bl, cmp_d, cmp_s} <= random_state[13:8];
  end

  // SAMPLING
  always @(clk_ref or clk250) begin
    if (sampling) begin
      #0.5;
      for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
        if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) unknown[bit_index] = 1'b1;
    end
  end

  task automatic register_write(input logic [4:0] address, input logic [31:0] data);
    @(negedge clk_ref);
    reg_en    = 1'b1;
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge clk_ref);
    reg_en = 1'b0;
    reg_we = 1'b0;
  endtask

  task automatic register_read(input logic [4:0] address);
    @(negedge clk_ref);
    reg_en   = 1'b1;
    reg_addr = address;
    @(negedge clk_ref);
    reg_en = 1'b0;
  endtask

  // SEQUENCE
  // Reset is held with both clocks running, then released; sampling starts after four
  // clk_ref cycles and eight clk250 cycles, and runs through a start and register reads.
  initial begin
    #200;
    @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);
    sampling = 1'b1;
    repeat (50) @(posedge clk_ref);
    for (int address = 0; address < 32; address++) register_read(5'(address));
    register_write(5'd0, 32'h1);
    repeat (400) @(posedge clk_ref);
    for (int address = 0; address < 32; address++) register_read(5'(address));
    sampling = 1'b0;
    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
