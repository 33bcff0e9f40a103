// ----------------------------------------------------------------------------
// logic_reset.sv   controller outputs known from reset onward
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module logic_reset;

  localparam real PERIOD       = 500.0;  // ns
  localparam int  IDLE_CLOCKS  = 3;
  localparam int  RESET_CLOCKS = 4;
  localparam int  RUN_CLOCKS   = 600;
  localparam int  LISTED       = 20;

  // Every register of the controller starts unknown, and so do rst_n,
  // search and bitstream. search and bitstream stay unknown through the
  // reset and are driven from its release.
  logic        clk = 1'b0;
  logic        rst_n;
  logic        search;
  logic        bitstream;
  logic        chop;
  logic        rz;
  logic        reset;
  logic [4:0]  offset_code;
  logic        done;
  logic [15:0] lfsr = 16'hace1;
  bit          checking;
  int          unknown_outputs;
  int          listed;

  controller dut (
    .clk, .rst_n, .search, .bitstream, .chop, .rz, .reset, .offset_code, .done
  );

  always #(PERIOD / 2) clk = !clk;

  // ----------------------------------------------------------------------------
  // Unknown or floating output bits
  // ----------------------------------------------------------------------------
  task automatic count_unknown;
    int bits = $countbits({chop, rz, reset, offset_code, done}, 1'bx, 1'bz);
    if (bits != 0 && listed++ < LISTED)
      $display("unknown at %10.1f ns: chop %b, rz %b, reset %b, offset_code %b, done %b",
               $realtime, chop, rz, reset, offset_code, done);
    unknown_outputs += bits;
  endtask

  always @(clk)
    if (checking)
      #1 count_unknown;

  // ----------------------------------------------------------------------------
  // Bitstream, pseudo-random from a fixed seed
  // ----------------------------------------------------------------------------
  always @(posedge clk)
    if (rst_n === 1'b1) begin
      lfsr      <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      bitstream <= #5 lfsr[15];
    end

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------
  initial begin
    repeat (IDLE_CLOCKS) @(posedge clk);
    #(PERIOD / 4);
    rst_n    = 1'b0;
    checking = 1'b1;
    #1 count_unknown;

    repeat (RESET_CLOCKS) @(posedge clk);
    #(PERIOD / 4);
    search    = 1'b1;
    bitstream = 1'b0;
    rst_n     = 1'b1;

    repeat (RUN_CLOCKS) @(negedge clk);
    #2 $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
