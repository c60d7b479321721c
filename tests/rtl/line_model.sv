`timescale 1ns / 1ps

module line_model (
  input  logic       clk,
  input  logic       line_en,
  input  logic       stop,
  output logic [7:0] tap_q
);

  real tau = 0.5;
  real buffer_delay = 0.1;

  // set by a bench to flip sampled taps
  logic [7:0] flip = '0;

  // stage[0] is the line input, stages invert
  logic [8:0] stage = 9'b0_1010_1010;

  always @(clk or line_en)
    stage[0] <= #(buffer_delay) clk & line_en;

  for (genvar k = 1; k <= 8; k++) begin : stages
    always @(stage[k-1])
      stage[k] <= #(tau) ~stage[k-1];
  end

  // tspc flip-flops
  initial tap_q = '0;

  always @(posedge stop)
    tap_q <= stage[8:1] ^ flip;

endmodule
