// Three-stage ring of nand3_1 with B and C tied high
module ring3 (tap);
  output tap;
  wire n0, n1, n2;

  sg13g2_nand3_1 r0 (.A(n2), .B(1'b1), .C(1'b1), .Y(n0));
  sg13g2_nand3_1 r1 (.A(n0), .B(1'b1), .C(1'b1), .Y(n1));
  sg13g2_nand3_1 r2 (.A(n1), .B(1'b1), .C(1'b1), .Y(n2));
  assign tap = n2;
endmodule
