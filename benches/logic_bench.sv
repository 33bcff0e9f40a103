// ----------------------------------------------------------------------------
// logic_bench.sv   self-checking controller bench around the modulator model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module logic_bench;

  localparam real PERIOD        = 500.0;  // ns
  localparam int  HOLD_CLOCKS   = 10;
  localparam int  CHOP_HALF     = 5;
  localparam int  SEARCH_CLOCKS = 10 + 20 + 80 + 4 * (10 + 80);  // hold, sign step, four magnitude steps
  localparam int  HELD_CLOCKS   = 200;
  localparam real LSB_MV        = 0.75;
  localparam real MARGIN_MV     = 0.1;
  localparam real COMMON_MODE   = 0.9;
  localparam int  LISTED        = 200;

  // Bridge offsets of the sweep (mV): points clear of every half-LSB
  // boundary, then points 0.02 or 0.05 mV from one, then points 0.12 mV from
  // one, which must still end on the rounded code.
  real sweep_mv [] = '{
    -9.0, -10.0, -7.3, -6.0, -4.5, -2.0, -1.6, -0.75, -0.2, 0.0,
    0.2, 0.55, 1.6, 2.0, 3.0, 4.5, 5.0, 6.0, 7.7, 9.0, 10.0,
    -9.425, -9.325, -8.675, -8.575, -6.395, -6.355, -3.425, -3.325, -0.425, -0.325,
    0.325, 0.425, 2.605, 2.645, 4.825, 4.925, 7.145, 9.325, 9.425,
    -5.505, -1.245, 1.245, 5.505, 8.505
  };

  logic       clk    = 1'b0;
  logic       rst_n;
  logic       search = 1'b0;
  real        inp    = COMMON_MODE;
  real        inn    = COMMON_MODE;
  logic       bitstream;
  logic       chop;
  logic       rz;
  logic       reset;
  logic [4:0] offset_code;
  logic       done;

  controller dut (
    .clk, .rst_n, .search, .bitstream, .chop, .rz, .reset, .offset_code, .done
  );

  modulator plant (
    .inp, .inn, .clk, .reset, .chop, .rz, .code(offset_code), .bitstream
  );

  always #(PERIOD / 2) clk = !clk;

  // ----------------------------------------------------------------------------
  // Failure log
  // ----------------------------------------------------------------------------
  int failures = 0;

  task automatic fail(input string what, input string expected, input string got);
    failures++;
    if (failures <= LISTED)
      $display("FAIL %-30s at %12.1f ns: expected %s, got %s", what, $realtime, expected, got);
  endtask

  // The sign bit is set for a positive bridge offset, the one that the code
  // cancels, so a code reads as +magnitude LSB when code[4] is 1.
  function automatic string code_text(input logic [4:0] code);
    if (code[4])
      return $sformatf("+%0d (%b)", code[3:0], code);
    else if (code[3:0] != 0)
      return $sformatf("-%0d (%b)", code[3:0], code);
    else
      return $sformatf("0 (%b)", code);
  endfunction

  // ----------------------------------------------------------------------------
  // Edge bookkeeping
  // ----------------------------------------------------------------------------
  realtime last_rise     = -1.0;
  realtime last_fall     = -1.0;
  realtime last_rst_fall = -1.0;
  int      released_falls;
  int      chop_falls;
  int      done_rises;
  int      done_expected_at;
  bit      holding;
  logic [4:0] held_code;

  always @(posedge clk) last_rise = $realtime;

  always @(negedge rst_n) begin
    last_rst_fall = $realtime;
    done_rises    = 0;
  end

  always @(posedge rst_n) released_falls = 0;

  always @(negedge clk) begin
    last_fall = $realtime;
    if (rst_n)
      released_falls++;

    if (reset !== 1'b0) begin
      chop_falls = 0;
    end else begin
      chop_falls++;
      if (chop_falls > CHOP_HALF) begin
        fail("chop toggle missing", $sformatf("a toggle within %0d falling edges", CHOP_HALF),
             $sformatf("none in %0d", chop_falls));
        chop_falls = 0;
      end
    end

    if (!rst_n && {reset, rz, chop, done, offset_code} !== 9'b110000000)
      fail("outputs under rst_n", "reset 1, rz 1, chop 0, done 0, code 0",
           $sformatf("reset %b, rz %b, chop %b, done %b, code %b", reset, rz, chop, done, offset_code));
  end

  // ----------------------------------------------------------------------------
  // Chop divider
  // ----------------------------------------------------------------------------
  always @(chop) begin
    if ($realtime == last_rst_fall && chop === 1'b0)
      ;  // cleared by rst_n
    else if (chop !== 1'b0 && chop !== 1'b1)
      fail("chop unknown", "0 or 1", $sformatf("%b", chop));
    else if (reset !== 1'b0)
      fail("chop moved during reset", "static", "a toggle");
    else if ($realtime == last_rise)
      fail("chop edge", "on a falling clock edge", "on a rising clock edge");
    else if ($realtime != last_fall)
      fail("chop edge", "on a falling clock edge", "between clock edges");
    else if (chop_falls != CHOP_HALF)
      fail("chop half period", $sformatf("%0d falling edges", CHOP_HALF), $sformatf("%0d", chop_falls));
    chop_falls = 0;
  end

  // ----------------------------------------------------------------------------
  // RZ phase
  // ----------------------------------------------------------------------------
  task automatic check_rz;
    if (rz !== (!clk || reset))
      fail("rz", $sformatf("%b with clk %b and reset %b", !clk || reset, clk, reset), $sformatf("%b", rz));
  endtask

  always @(clk) begin
    #1 check_rz;
    #(PERIOD / 4) check_rz;
  end

  always @(reset) #1 check_rz;

  // ----------------------------------------------------------------------------
  // CCIA reset
  // ----------------------------------------------------------------------------
  always @(posedge reset)
    if ($realtime != last_rst_fall)
      fail("reset rose", "only with rst_n", "without rst_n");

  always @(negedge reset)
    if (released_falls != HOLD_CLOCKS)
      fail("reset length", $sformatf("%0d falling edges after rst_n", HOLD_CLOCKS),
           $sformatf("%0d", released_falls));

  // ----------------------------------------------------------------------------
  // Done, and the code held after it
  // ----------------------------------------------------------------------------
  always @(posedge done) begin
    done_rises++;
    if (done_rises > 1)
      fail("done rose again", "one rise per rst_n", $sformatf("rise %0d", done_rises));
    if (released_falls != done_expected_at)
      fail("done timing", $sformatf("falling edge %0d after rst_n", done_expected_at),
           $sformatf("edge %0d", released_falls));
  end

  always @(negedge done)
    if ($realtime != last_rst_fall)
      fail("done fell", "only with rst_n", "without rst_n");

  always @(offset_code or done)
    if (holding)
      fail("code and done held", $sformatf("code %s, done 1", code_text(held_code)),
           $sformatf("code %s, done %b", code_text(offset_code), done));

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------
  // rst_n and search move a quarter period after a rising edge, away from
  // every clock edge.
  task automatic restart(input real offset_mv, input logic request);
    @(posedge clk);
    #(PERIOD / 4);
    rst_n  = 1'b0;
    search = request;
    inp    = COMMON_MODE + offset_mv * 0.5e-3;
    inn    = COMMON_MODE - offset_mv * 0.5e-3;
    done_expected_at = request ? SEARCH_CLOCKS : HOLD_CLOCKS;
    repeat (4) @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
  endtask

  task automatic wait_done(output bit seen);
    int clocks = 0;
    while (done !== 1'b1 && clocks < done_expected_at + 20) begin
      @(negedge clk);
      clocks++;
    end
    seen = (done === 1'b1);
    if (!seen)
      fail("done", $sformatf("high by falling edge %0d", done_expected_at), $sformatf("%b", done));
  endtask

  // search request dropped, then raised again, with no rst_n between
  task automatic hold_after_done;
    held_code = offset_code;
    holding   = 1'b1;
    @(posedge clk);
    #(PERIOD / 4) search = 1'b0;
    repeat (HELD_CLOCKS) @(negedge clk);
    @(posedge clk);
    #(PERIOD / 4) search = 1'b1;
    repeat (SEARCH_CLOCKS + 50) @(negedge clk);
    holding = 1'b0;
    if (offset_code !== held_code || done !== 1'b1 || reset !== 1'b0)
      fail("no search without rst_n", $sformatf("code %s, done 1, reset 0", code_text(held_code)),
           $sformatf("code %s, done %b, reset %b", code_text(offset_code), done, reset));
  endtask

  function automatic int clip(input real steps);
    return steps > 15 ? 15 : steps < -15 ? -15 : int'(steps);
  endfunction

  // the rounded code, or either code beside a half-LSB boundary
  task automatic check_code(input real offset_mv);
    real steps    = offset_mv / LSB_MV;
    real below    = $floor(steps);
    real boundary = (steps - below - 0.5) * LSB_MV;
    int  got      = offset_code[4] ? int'(offset_code[3:0]) : -int'(offset_code[3:0]);
    int  nearest  = clip($floor(steps + 0.5));
    string text   = $sformatf("%s for %0.3f mV", code_text(offset_code), offset_mv);

    $display("search at %7.3f mV ends on code %s", offset_mv, code_text(offset_code));

    if ($isunknown(offset_code))
      fail("code unknown", $sformatf("%0d for %0.3f mV", nearest, offset_mv), text);
    else if (boundary > -MARGIN_MV && boundary < MARGIN_MV) begin
      if (got != clip(below) && got != clip(below + 1))
        fail("code", $sformatf("%0d or %0d", clip(below), clip(below + 1)), text);
    end else if (got != nearest)
      fail("code", $sformatf("%0d", nearest), text);

    if (offset_code === 5'b10000)
      fail("sign of code 0", "0 (00000)", text);
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------
  bit seen;

  initial begin
    // rst_n starts unknown and is asserted 1 ns in, so every register
    // starts unknown too
    #1 rst_n = 1'b0;

    // no search requested as the hold ends
    restart(5.0, 1'b0);
    wait_done(seen);
    repeat (2) @(negedge clk);
    if (offset_code !== 5'b00000)
      fail("code without search", "0 (00000)", code_text(offset_code));
    if (seen)
      hold_after_done;

    // search, then the request dropped and raised again
    restart(9.0, 1'b1);
    wait_done(seen);
    repeat (2) @(negedge clk);
    check_code(9.0);
    if (seen)
      hold_after_done;

    // sweep, each point after its own rst_n
    foreach (sweep_mv[point]) begin
      restart(sweep_mv[point], 1'b1);
      wait_done(seen);
      repeat (2) @(negedge clk);
      check_code(sweep_mv[point]);
    end

    if (failures > LISTED)
      $display("%0d more failures counted and not listed", failures - LISTED);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
