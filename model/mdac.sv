`timescale 1ns / 1ps

// 2.5-bit multiplying dac: holds its input as hold rises and amplifies until the next rise
module mdac #(
    parameter string NAME = "mdac1"
) (
    input  logic       hold,
    input  real        vin,
    input  logic [5:0] d,
    output real        vout
);

  real gain, vref, offset, beta, settling;
  real step[1:3];
  real held;

  initial begin
    gain     = model_parameters::value({NAME, "_gain"});
    offset   = model_parameters::value({NAME, "_offset_v"});
    beta     = model_parameters::value({NAME, "_beta"});
    settling = model_parameters::value({NAME, "_settling"});
    vref     = model_parameters::value("vref");
    for (int k = 1; k <= 3; k++) step[k] = model_parameters::value($sformatf("%s_dac%0d", NAME, k));
    held = 0.0;
  end

  // unit k goes to +vref when d(2+k) and d(3-k) are both set, to -vref when neither is,
  // and to vcm otherwise, as the circuit's select does
  function automatic real dac(input logic [5:0] bits);
    real level;
    level = 0.0;
    for (int k = 1; k <= 3; k++) begin
      if (bits[2+k] && bits[3-k]) level = level + step[k] * vref;
      else if (!bits[2+k] && !bits[3-k]) level = level - step[k] * vref;
    end
    return level;
  endfunction

  // settling is the share of the settled residue that the amplify phase leaves undone
  function automatic real output_for(input real level, input logic [5:0] bits);
    return (1.0 - settling) * (gain * level - dac(bits) + offset / beta);
  endfunction

  function automatic real input_for(input real residue, input logic [5:0] bits);
    return (residue / (1.0 - settling) + dac(bits) - offset / beta) / gain;
  endfunction

  always @(posedge hold) held = vin;

  assign vout = output_for(held, d);

endmodule
