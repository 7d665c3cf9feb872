// Ten-instance design of the calculator tests
module calc_demo (a, b, c, d, e, s, y, z, w);
  input a, b, c, d, e, s;
  output y, z, w;
  wire n1, n2, n3, n4, n5, n6, n7;

  // n1 fans out to three pins
  sg13g2_nand3_1 u1 (.A(a), .B(b), .C(1'b1), .Y(n1));
  sg13g2_a22oi_1 u2 (.A1(n1), .A2(c), .B1(d), .B2(1'b0), .Y(n2));
  sg13g2_nand3_1 u3 (.A(e), .B(n1), .C(c), .Y(n3));
  sg13g2_nand3_1 u4 (.A(n1), .B(d), .C(b), .Y(n4));
  sg13g2_nand3_1 u5 (.A(n3), .B(n2), .C(c), .Y(n5));

  // s arrives first with a slow edge and n5 later with a fast one
  sg13g2_a22oi_1 u6 (.A1(s), .A2(n5), .B1(n4), .B2(e), .Y(n6));

  sg13g2_nand3_1 u7 (.A(n6), .B(n4), .C(1'b1), .Y(n7));
  sg13g2_nand3_1 u8 (.A(n7), .B(n2), .C(d), .Y(y));
  sg13g2_a22oi_1 u9 (.A1(n7), .A2(n3), .B1(n5), .B2(a), .Y(z));
  sg13g2_nand3_1 u10 (.A(n6), .B(b), .C(e), .Y(w));
endmodule
