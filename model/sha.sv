`timescale 1ns / 1ps

// flip-around sample-and-hold: tracks while clk is low, holds from its rise
module sha (
    input  logic clk,
    input  real  vin,
    output real  vout
);

  real gain, offset, beta, noise;
  integer seed;

  initial begin
    gain   = model_parameters::value("sha_gain");
    offset = model_parameters::value("sha_offset_v");
    beta   = model_parameters::value("sha_beta");
    noise  = 1.0e-6 * model_parameters::value("noise_uv");
    seed   = $rtoi(model_parameters::value("seed"));
    vout   = 0.0;
  end

  // the ota offset reaches the output through the feedback factor; the closed loop does not
  // sample it, because the summing node is reset to vcmi while tracking
  function automatic real output_for(input real held);
    return gain * held + offset / beta;
  endfunction

  function automatic real input_for(input real level);
    return (level - offset / beta) / gain;
  endfunction

  // input-referred noise as one gaussian draw a sample
  always @(posedge clk) vout = output_for(vin + noise * $dist_normal(seed, 0, 1000000) / 1.0e6);

endmodule
