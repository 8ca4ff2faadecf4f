`timescale 1ns / 1ps

// six comparators at m = -5, -3, -1, 1, 3, 5 (bit 0 the lowest), deciding as the strobe rises
module subadc #(
    parameter string NAME = "sub1"
) (
    input  logic       strobe,
    input  real        vin,
    output logic [5:0] d
);

  real trip[6];

  initial begin
    for (int i = 0; i < 6; i++) trip[i] = model_parameters::value($sformatf("%s_trip_%0d", NAME, i));
    d = '0;
  end

  function automatic logic [5:0] decide(input real level);
    logic [5:0] bits;
    for (int i = 0; i < 6; i++) bits[i] = level > trip[i];
    return bits;
  endfunction

  always @(posedge strobe) d <= decide(vin);

endmodule
