// ----------------------------------------------------------------------------
// phase_generator.sv   DAC phase and delayed chop, measured timing
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module phase_generator (
  input  logic clk_in,
  input  logic chop_in,
  input  logic rz_in,
  output logic dac_phase,
  output logic chop
);

  localparam real HALF_PERIOD_NS = 250.0;

  real te_ns;        // clock rise to DAC phase
  real width_ns;     // DAC pulse width
  real gap_rz_ns;    // RZ start to chopper edge
  real chop_phase;   // 0: edge in the RZ phase, 1: mid DAC pulse
  real fall_ns;      // clock fall to RZ start
  logic sampled;

  initial begin
    te_ns      = parameters::value("te_ns");
    width_ns   = parameters::value("dac_width_ns");
    gap_rz_ns  = parameters::value("gap_rz_ns");
    chop_phase = parameters::value("chop_phase");
    fall_ns    = te_ns + width_ns - HALF_PERIOD_NS;
    dac_phase  = 1'b0;
    chop       = 1'b0;
    sampled    = 1'b0;
  end

  // DAC phase, framed by the te-delayed clock
  always @(negedge rz_in) dac_phase <= #(te_ns) 1'b1;
  always @(posedge rz_in) dac_phase <= #(fall_ns) 1'b0;

  // chop retimed at the RZ start, then held back by the gap
  always @(posedge rz_in) begin
    #(fall_ns) sampled = chop_in;
    if (chop_phase == 0.0)
      chop <= #(gap_rz_ns) sampled;
  end

  // Only the model can move the edge into the DAC phase, for the contrast
  // figure: it lands half a pulse after the next DAC phase starts.
  always @(negedge rz_in)
    if (chop_phase != 0.0)
      chop <= #(te_ns + width_ns / 2.0) sampled;

endmodule
