// xnor2_1 and mux2_1 in each sense of their side states
module two_stage (a, b, c, d, s, x, y, z);
  input a, b, c, d, s;
  output x, y, z;
  wire n1, n2, n3, n4;

  // b is held high, so u1 A is positive unate
  sg13g2_xnor2_1 u1 (.A(a), .B(b), .Y(n1));

  // c is held low, so u2 A is negative unate
  sg13g2_xnor2_1 u2 (.A(n1), .B(c), .Y(n2));

  // both pins switch, so each output edge takes the later of both pairings
  sg13g2_xnor2_1 u3 (.A(n2), .B(d), .Y(n3));

  // S with A0 low and A1 high is positive unate
  sg13g2_mux2_1 u4 (.A0(1'b0), .A1(1'b1), .S(n3), .X(x));

  // S with both data pins free is non-unate
  sg13g2_mux2_1 u5 (.A0(n2), .A1(d), .S(s), .X(n4));

  // S with A0 high and A1 low is negative unate
  sg13g2_mux2_1 u6 (.A0(1'b1), .A1(1'b0), .S(n4), .X(y));

  sg13g2_nand3_1 u7 (.A(n4), .B(n3), .C(d), .Y(z));
endmodule
