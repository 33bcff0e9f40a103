// ----------------------------------------------------------------------------
// quantizer.sv   clocked comparator with offset and delay
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module quantizer (
  input  logic clk,
  input  real  in,          // integrator 2 output, differential
  output logic q
);

  real offset_v;
  real delay_ns;
  logic decision;

  initial begin
    offset_v = parameters::value("quantizer_offset_mv") * 1e-3;
    delay_ns = parameters::value("quantizer_delay_ns");
    q = 1'b0;
  end

  // The loop filter inverts three times, so a negative level is a one. The
  // level is read 1 ps after the edge, once the solver's step there is done.
  always @(posedge clk) begin
    #0.001 decision = in + offset_v < 0.0;
    q <= #(delay_ns - 0.001) decision;
  end

endmodule
