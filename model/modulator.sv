// ----------------------------------------------------------------------------
// modulator.sv   real-number model of the bridge modulator
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module modulator (
  input  real        inp,
  input  real        inn,
  input  logic       clk,
  input  logic       reset,
  input  logic       chop,
  input  logic       rz,
  input  logic [4:0] code,
  output logic       bitstream
);

  // Longest solver step. Every clock, DAC and chop edge adds a step of its
  // own, so the blocks see their inputs change only on a step.
  real  step_ns;
  logic step;

  logic dac_phase, chop_late;
  real  dac_drive, offset, vin;
  real  ccia_out, ccia_mean, int1_out, int2_out;
  logic ccia_ready, int1_ready, int2_ready;

  assign vin = inp - inn;

  // ----------------------------------------------------------------------------
  // Blocks
  // ----------------------------------------------------------------------------
  phase_generator phase (.clk_in(clk), .chop_in(chop), .rz_in(rz),
                         .dac_phase(dac_phase), .chop(chop_late));

  feedback_dac dac (.bit_in(bitstream), .chop(chop_late), .dac_phase(dac_phase),
                    .drive(dac_drive));

  offset_dac offset_array (.code(code), .offset(offset));

  ccia front (.step(step), .vin(vin), .offset(offset), .dac(dac_drive),
              .chop(chop_late), .reset(reset),
              .out(ccia_out), .out_mean(ccia_mean), .ready(ccia_ready));

  integrator1 first (.step(ccia_ready), .in_mean(ccia_mean), .chop(chop_late),
                     .reset(reset), .out(int1_out), .ready(int1_ready));

  integrator2 second (.step(int1_ready), .in(int1_out), .reset(reset),
                      .out(int2_out), .ready(int2_ready));

  quantizer decision (.clk(clk), .in(int2_out), .q(bitstream));

  // ----------------------------------------------------------------------------
  // Solver steps
  // ----------------------------------------------------------------------------
  initial begin
    step_ns = parameters::value("step_ns");
    if (!$value$plusargs("seed=%d", parameters::seed))
      $fatal(1, "model: no +seed=N");
    step = 1'b0;
    forever #(step_ns) step <= !step;
  end

  always @(clk or dac_phase or chop_late or bitstream or reset or code) step <= !step;

endmodule
