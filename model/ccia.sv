// ----------------------------------------------------------------------------
// ccia.sv   chopped CCIA, two-pole settling, edge charge, noise
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module ccia (
  input  logic step,        // solver step, after every input event
  input  real  vin,         // bridge, differential
  input  real  offset,      // offset DAC, input-referred
  input  real  dac,         // feedback DAC plate drive, differential
  input  logic chop,
  input  logic reset,
  output real  out,         // after the output chopper
  output real  out_mean,    // mean of out over the last step, noise included
  output logic ready
);

  localparam real HALF_CHOP_NS = 2500.0;

  // parameters
  real gain;           // -Cin/Cfb magnitude, signal path
  real dac_gain;       // -Cdac/Cfb magnitude, per volt of plate step
  real tau_fast_ns;
  real tau_slow_ns;
  real slow_share;     // share of a step that settles with tau_slow
  real residual_v;     // input-referred offset left after chopping
  real noise_v;        // front-end white noise, V/rtHz
  real clip_v;
  real pseudo_tau_ns;  // pseudo-resistor and Cfb, chopped-domain DC

  // state
  real fast, slow;     // the two settling parts, chopped domain
  real dc;             // charge held by the pseudo-resistor loop
  real target;
  real sign;           // held chopper sign
  real last_ns;
  real kick;

  initial begin
    gain          = parameters::value("ccia_gain");
    dac_gain      = parameters::value("ccia_dac_gain");
    tau_fast_ns   = parameters::value("ccia_tau_fast_ns");
    tau_slow_ns   = parameters::value("ccia_tau_slow_ns");
    slow_share    = parameters::value("ccia_slow_share");
    residual_v    = parameters::value("residual_offset_uv") * 1e-6;
    noise_v       = parameters::value("noise_nv") * 1e-9;
    clip_v        = parameters::value("ccia_clip_v");
    pseudo_tau_ns = parameters::value("pseudo_tau_us") * 1e3;
    fast    = 0.0;
    slow    = 0.0;
    dc      = 0.0;
    target  = 0.0;
    sign    = 1.0;
    last_ns = 0.0;
    out     = 0.0;
    out_mean = 0.0;
    ready   = 1'b0;

    // Edge charge sized so that its settling tail, averaged over half a chop
    // period, gives the residual offset at the input.
    kick = gain * residual_v * HALF_CHOP_NS
         / ((1.0 - slow_share) * tau_fast_ns + slow_share * tau_slow_ns);
  end

  always @(step) begin
    real dt, mean, z, decay_fast, decay_slow;
    dt = $realtime - last_ns;
    last_ns = $realtime;

    // settle toward the held target
    if (reset) begin
      fast = 0.0;
      slow = 0.0;
      dc   = 0.0;
      sign = chop ? 1.0 : -1.0;
      mean = 0.0;
    end else if (dt > 0.0) begin
      decay_fast = $exp(-dt / tau_fast_ns);
      decay_slow = $exp(-dt / tau_slow_ns);
      mean = (1.0 - slow_share) * (target + (fast - target) * tau_fast_ns / dt * (1.0 - decay_fast))
           + slow_share * (target + (slow - target) * tau_slow_ns / dt * (1.0 - decay_slow)) - dc;
      fast = target + (fast - target) * decay_fast;
      slow = target + (slow - target) * decay_slow;
      dc   = dc + mean * dt / pseudo_tau_ns;
      if (mean > clip_v) mean = clip_v;
      if (mean < -clip_v) mean = -clip_v;
      mean = sign * mean;
      if (noise_v > 0.0)
        mean = mean - gain * noise_v * parameters::gaussian() / $sqrt(2.0 * dt * 1e-9);
    end else
      mean = out;
    out_mean = mean;

    // input chopper edge: charge kick, then the new sign
    if ((chop ? 1.0 : -1.0) != sign && !reset) begin
      sign = -sign;
      fast = fast - sign * kick;
      slow = slow - sign * kick;
    end

    // new target from the inputs that hold until the next step
    target = -gain * sign * (vin - offset) + dac_gain * dac;
    z = (1.0 - slow_share) * fast + slow_share * slow - dc;
    if (z > clip_v) z = clip_v;
    if (z < -clip_v) z = -clip_v;
    out = sign * z;
    ready <= !ready;
  end

endmodule
