// Ten-stage ring of nand3_1 with B and C tied high: an even number of inversions, so it only latches
module ring_even (tap);
  output tap;
  wire n0, n1, n2, n3, n4, n5, n6, n7, n8, n9;

  sg13g2_nand3_1 s0 (.A(n9), .B(1'b1), .C(1'b1), .Y(n0));
  sg13g2_nand3_1 s1 (.A(n0), .B(1'b1), .C(1'b1), .Y(n1));
  sg13g2_nand3_1 s2 (.A(n1), .B(1'b1), .C(1'b1), .Y(n2));
  sg13g2_nand3_1 s3 (.A(n2), .B(1'b1), .C(1'b1), .Y(n3));
  sg13g2_nand3_1 s4 (.A(n3), .B(1'b1), .C(1'b1), .Y(n4));
  sg13g2_nand3_1 s5 (.A(n4), .B(1'b1), .C(1'b1), .Y(n5));
  sg13g2_nand3_1 s6 (.A(n5), .B(1'b1), .C(1'b1), .Y(n6));
  sg13g2_nand3_1 s7 (.A(n6), .B(1'b1), .C(1'b1), .Y(n7));
  sg13g2_nand3_1 s8 (.A(n7), .B(1'b1), .C(1'b1), .Y(n8));
  sg13g2_nand3_1 s9 (.A(n8), .B(1'b1), .C(1'b1), .Y(n9));
  assign tap = n9;
endmodule
