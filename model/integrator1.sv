// ----------------------------------------------------------------------------
// integrator1.sv   chopped active-RC integrator, finite gain and bandwidth
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module integrator1 (
  input  logic step,
  input  real  in_mean,     // input averaged over the last step
  input  logic chop,
  input  logic reset,
  output real  out,
  output logic ready
);

  real rc_ns;        // R1 C1
  real gain;         // OTA DC gain
  real tau_bw_ns;    // closed-loop bandwidth of the OTA
  real eps;          // share of the state lost at a chop edge
  real clip_v;       // differential

  real state;        // capacitor voltage, differential
  real last_ns;
  logic held_chop;

  initial begin
    rc_ns     = parameters::value("r1c1_ns");
    gain      = $pow(10.0, parameters::value("ota1_gain_db") / 20.0);
    tau_bw_ns = 1e3 / (6.283185307179586 * parameters::value("ota1_ugf_mhz"));
    eps       = parameters::value("int1_eps_pct") / 100.0;
    clip_v    = 2.0 * parameters::value("int1_swing_v");
    state     = 0.0;
    out       = 0.0;
    last_ns   = 0.0;
    held_chop = 1'b0;
    ready     = 1'b0;
  end

  always @(step) begin
    real dt;
    dt = $realtime - last_ns;
    last_ns = $realtime;

    if (reset) begin
      state = 0.0;
      out   = 0.0;
    end else if (dt > 0.0) begin
      // inverting integrator, leaking through the OTA's finite gain
      state = state - (in_mean + state / gain) * dt / rc_ns;
      if (state > clip_v) state = clip_v;
      if (state < -clip_v) state = -clip_v;
      out = state + (out - state) * $exp(-dt / tau_bw_ns);
    end

    // state lost while the first stage's chopper turns over
    if (chop != held_chop && !reset) begin
      state = state * (1.0 - eps);
      out   = out * (1.0 - eps);
    end
    held_chop = chop;
    ready <= !ready;
  end

endmodule
