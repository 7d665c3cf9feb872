// a22oi_1 (A2 high, B1 and B2 low) driving one nand3_1 A pin (B and C high)
module fan1 (a, y1);
  input a;
  output y1;
  wire n;
  sg13g2_a22oi_1 u0 (.A1(a), .A2(1'b1), .B1(1'b0), .B2(1'b0), .Y(n));
  sg13g2_nand3_1 u1 (.A(n), .B(1'b1), .C(1'b1), .Y(y1));
endmodule
