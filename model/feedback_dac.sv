// ----------------------------------------------------------------------------
// feedback_dac.sv   1-bit RZ DAC, plate drive in the chopped domain
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module feedback_dac (
  input  logic bit_in,
  input  logic chop,
  input  logic dac_phase,
  output real  drive       // differential plate step, V
);

  // refp - refn from the bench's reference
  localparam real REFERENCE_V = 0.9;

  // bit xor chop picks the plates, and both return to vcm in the RZ phase
  assign drive = !dac_phase      ? 0.0
               : (bit_in ^ chop) ? -REFERENCE_V
               :                   REFERENCE_V;

endmodule
