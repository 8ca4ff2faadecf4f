`timescale 1ns / 1ps

module rsd_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test_mode,
    input  logic [5:0]  d1,
    input  logic [5:0]  d2,
    input  logic [14:0] d3,
    output logic [9:0]  dout
);

  function automatic logic [2:0] ones6(input logic [5:0] bits);
    ones6 = '0;
    for (int i = 0; i < 6; i++) ones6 = ones6 + 3'(bits[i]);
  endfunction

  function automatic logic [3:0] ones15(input logic [14:0] bits);
    ones15 = '0;
    for (int i = 0; i < 15; i++) ones15 = ones15 + 4'(bits[i]);
  endfunction

  logic [5:0]  stage1_raw;
  logic [5:0]  stage2_raw;
  logic [14:0] stage3_raw;
  logic [2:0]  stage1_count;
  logic [2:0]  stage2_count;
  logic [3:0]  flash_count;
  logic [7:0]  code;

  // stage 1 settles after the falling edge, so it is taken on the next rise
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) stage1_raw <= '0;
    else        stage1_raw <= d1;

  // stage 2 settles after a rising edge, so it is taken on the next fall
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) stage2_raw <= '0;
    else        stage2_raw <= d2;

  // align stages 1 and 2 with the flash
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stage3_raw   <= '0;
      stage1_count <= '0;
      stage2_count <= '0;
    end else begin
      stage3_raw   <= d3;
      stage1_count <= ones6(stage1_raw);
      stage2_count <= ones6(stage2_raw);
    end

  assign flash_count = ones15(stage3_raw);
  assign code = {stage1_count, 5'b0} + {2'b0, stage2_count, 3'b0} + {4'b0, flash_count};

  // test mode puts the three counts on the bus in place of their sum, with the same latency
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)         dout <= '0;
    else if (test_mode) dout <= {stage1_count, stage2_count, flash_count};
    else                dout <= {code, 2'b00};

endmodule
