`timescale 1ns / 1ps

// the converter on real-valued signals, with the correction logic's own rtl on the decisions
module yanpipe (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_mode,
    input  real        vin,
    output logic [9:0] dout
);

  // lat1 fires sub2 as ph1 ends (clk rising), lat2 fires sub1 and the flash as ph2 ends
  logic lat1, lat2;
  assign lat1 = clk;
  assign lat2 = ~clk;

  real held, residue1, residue2;
  logic [5:0] d1, d2;
  logic [14:0] d3;

  sha front (.clk(clk), .vin(vin), .vout(held));

  subadc #(.NAME("sub1")) sub1 (.strobe(lat2), .vin(held), .d(d1));
  mdac #(.NAME("mdac1")) mdac1 (.hold(lat2), .vin(held), .d(d1), .vout(residue1));

  subadc #(.NAME("sub2")) sub2 (.strobe(lat1), .vin(residue1), .d(d2));
  mdac #(.NAME("mdac2")) mdac2 (.hold(lat1), .vin(residue1), .d(d2), .vout(residue2));

  flash back (.strobe(lat2), .vin(residue2), .d(d3));

  rsd_logic logic_core (
      .clk(clk), .rst_n(rst_n), .test_mode(test_mode), .d1(d1), .d2(d2), .d3(d3), .dout(dout)
  );

endmodule
