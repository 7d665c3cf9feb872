// The ring cut off after its fifth stage, with no endmodule
module ring (tap);
  output tap;
  wire n0, n1, n2, n3, n4, n5, n6, n7, n8, n9, n10;

  sg13g2_nand3_1 s0 (.A(n10), .B(1'b1), .C(1'b1), .Y(n0));
  sg13g2_a22oi_1 s1 (.A1(n0), .A2(1'b1), .B1(1'b0), .B2(1'b0), .Y(n1));
  sg13g2_nand3_1 s2 (.A(n1), .B(1'b1), .C(1'b1), .Y(n2));
  sg13g2_a22oi_1 s3 (.A1(n2), .A2(1'b1), .B1(1'b0), .B2(1'b0), .Y(n3));
  sg13g2_nand3_1 s4 (.A(n3), .B(1'b1), .C(1'b1), .Y(n4));
  sg13g2_a22oi_1 s5 (.A1(n4), .A2(1'b1), .B1(1'b0), .B2(1'b0), .Y(n5));
