// ----------------------------------------------------------------------------
// offset_dac.sv   5-bit sign-magnitude offset DAC, input-referred
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module offset_dac (
  input  logic [4:0] code,
  output real        offset    // input-referred, V
);

  real lsb_v;

  initial lsb_v = parameters::value("offset_span_mv") / 15.0 * 1e-3;

  assign offset = (code[4] ? 1.0 : -1.0) * $itor(code[3:0]) * lsb_v;

endmodule
