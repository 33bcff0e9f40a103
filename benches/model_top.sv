// ----------------------------------------------------------------------------
// model_top.sv   bridge, clock and controller around the model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module model_top;

  localparam real PERIOD_NS = 500.0;

  // run settings
  real    offset_mv, tone_mv, tone_hz;
  int     search, settle_clocks, clocks;
  string  bits_path;
  int     bits_file;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic search_line;
  logic chop, rz, reset, done, bitstream;
  logic [4:0] code;
  real  inp, inn;

  controller control (.clk(clk), .rst_n(rst_n), .search(search_line), .bitstream(bitstream),
                      .chop(chop), .rz(rz), .reset(reset), .offset_code(code), .done(done));

  modulator dut (.inp(inp), .inn(inn), .clk(clk), .reset(reset), .chop(chop), .rz(rz),
                 .code(code), .bitstream(bitstream));

  always #(PERIOD_NS / 2.0) clk = !clk;

  // bridge: offset and tone about 0.9 V
  initial begin
    inp = 0.9;
    inn = 0.9;
    forever begin
      real v;
      v = (offset_mv + tone_mv * $sin(6.283185307179586 * tone_hz * $realtime * 1e-9)) * 1e-3;
      inp = 0.9 + v / 2.0;
      inn = 0.9 - v / 2.0;
      #(PERIOD_NS / 4.0);
    end
  end

  // CCIA's chopped-domain DC, every 10 us, for the long runs
  initial begin
    string dc_path;
    int    dc_file;
    if ($value$plusargs("ccia_dc=%s", dc_path)) begin
      dc_file = $fopen(dc_path, "w");
      if (dc_file == 0) $fatal(1, "cannot write %s", dc_path);
      forever begin
        #10000.0;
        $fdisplay(dc_file, "%0.1f %g", $realtime, dut.front.dc);
        $fflush(dc_file);
      end
    end
  end

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------
  initial begin
    if (!$value$plusargs("offset_mv=%f", offset_mv)) $fatal(1, "no +offset_mv");
    if (!$value$plusargs("tone_mv=%f", tone_mv)) $fatal(1, "no +tone_mv");
    if (!$value$plusargs("tone_hz=%f", tone_hz)) $fatal(1, "no +tone_hz");
    if (!$value$plusargs("search=%d", search)) $fatal(1, "no +search");
    if (!$value$plusargs("settle=%d", settle_clocks)) $fatal(1, "no +settle");
    if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "no +clocks");
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "no +bits");
    bits_file = $fopen(bits_path, "w");
    if (bits_file == 0) $fatal(1, "cannot write %s", bits_path);
    search_line = search != 0;

    #(2 * PERIOD_NS + 10.0) rst_n = 1'b1;
    if (search != 0) begin
      @(posedge done);
      $fdisplay(bits_file, "# done_ns %0.1f code %0d", $realtime, code);
    end
    repeat (settle_clocks) @(negedge clk);

    // bits at the falling edges, as the controller reads them
    repeat (clocks) begin
      @(negedge clk);
      $fwrite(bits_file, "%0d", bitstream);
    end
    $fdisplay(bits_file, "");
    $fclose(bits_file);
    $finish;
  end

endmodule
