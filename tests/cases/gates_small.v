module small (a, b, clk, y, q, y_inverted);
  input a;
  input [1:0] b;
  input clk;
  output y;
  output [1:0] q;
  output y_inverted;
  wire n1;
  wire n2;
  sg13g2_nand2_1 g1 (.B(b[1]), .A(a), .Y(n1));
  sg13g2_dfrbpq_1 \state[0] (.D(n1), .CLK(clk), .RESET_B(1'b1), .Q(q[0]));
  sg13g2_mux2_1 m (.S(b[0]), .A1(1'b0), .A0(n1), .X(y));
  sg13g2_inv_1 i (.A(a), .Y(n2));
  assign y_inverted = n2;
  assign q[1] = 1'b0;
endmodule
