`timescale 1ns / 1ps

// fifteen comparators at m = -7 .. 7 (bit 0 the lowest), deciding as the strobe rises
module flash (
    input  logic        strobe,
    input  real         vin,
    output logic [14:0] d
);

  real trip[15];

  initial begin
    for (int i = 0; i < 15; i++) trip[i] = model_parameters::value($sformatf("flash_trip_%0d", i));
    d = '0;
  end

  function automatic logic [14:0] decide(input real level);
    logic [14:0] bits;
    for (int i = 0; i < 15; i++) bits[i] = level > trip[i];
    return bits;
  endfunction

  always @(posedge strobe) d <= decide(vin);

endmodule
