// ----------------------------------------------------------------------------
// integrator2.sv   active-RC integrator with the Rz zero
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module integrator2 (
  input  logic step,
  input  real  in,
  input  logic reset,
  output real  out,
  output logic ready
);

  real rc_ns;        // R2 C2
  real zero;         // Rz / R2
  real gain;         // OTA DC gain
  real tau_bw_ns;
  real clip_v;       // differential

  real capacitor;    // voltage on C2, differential
  real held_in;
  real last_ns;

  initial begin
    rc_ns     = parameters::value("r2c2_ns");
    zero      = parameters::value("rz_over_r2");
    gain      = $pow(10.0, parameters::value("ota2_gain_db") / 20.0);
    tau_bw_ns = 1e3 / (6.283185307179586 * parameters::value("ota2_ugf_mhz"));
    clip_v    = 2.0 * parameters::value("int2_swing_v");
    capacitor = 0.0;
    held_in   = 0.0;
    out       = 0.0;
    last_ns   = 0.0;
    ready     = 1'b0;
  end

  always @(step) begin
    real dt, ideal;
    dt = $realtime - last_ns;
    last_ns = $realtime;

    if (reset) begin
      capacitor = 0.0;
      out       = 0.0;
    end else if (dt > 0.0) begin
      // input current into C2, trapezoidal; leak through the finite gain
      capacitor = capacitor + ((held_in + in) / 2.0 + out / gain) * dt / rc_ns;
      ideal = -(capacitor + zero * in);
      if (ideal > clip_v) begin
        ideal = clip_v;
        capacitor = -clip_v - zero * in;
      end
      if (ideal < -clip_v) begin
        ideal = -clip_v;
        capacitor = clip_v - zero * in;
      end
      out = ideal + (out - ideal) * $exp(-dt / tau_bw_ns);
    end
    held_in = in;
    ready <= !ready;
  end

endmodule
