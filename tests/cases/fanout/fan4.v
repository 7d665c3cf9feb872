// a22oi_1 (A2 high, B1 and B2 low) driving four nand3_1 A pins (B and C high)
module fan4 (a, y1, y2, y3, y4);
  input a;
  output y1, y2, y3, y4;
  wire n;
  sg13g2_a22oi_1 u0 (.A1(a), .A2(1'b1), .B1(1'b0), .B2(1'b0), .Y(n));
  sg13g2_nand3_1 u1 (.A(n), .B(1'b1), .C(1'b1), .Y(y1));
  sg13g2_nand3_1 u2 (.A(n), .B(1'b1), .C(1'b1), .Y(y2));
  sg13g2_nand3_1 u3 (.A(n), .B(1'b1), .C(1'b1), .Y(y3));
  sg13g2_nand3_1 u4 (.A(n), .B(1'b1), .C(1'b1), .Y(y4));
endmodule
