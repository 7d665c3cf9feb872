// Six-cell path of the path study, every side input on a port of its own
module path (in, nand_b, nand_c, aoi_a2, aoi_b1, aoi_b2, oai_a2, oai_b1, xnor_b, mux_s, mux_a1, out);
  input in, nand_b, nand_c, aoi_a2, aoi_b1, aoi_b2, oai_a2, oai_b1, xnor_b, mux_s, mux_a1;
  output out;
  wire n1, n2, n3, n4, n5;

  sg13g2_nand3_1 u1 (.A(in), .B(nand_b), .C(nand_c), .Y(n1));
  sg13g2_a22oi_1 u2 (.A1(n1), .A2(aoi_a2), .B1(aoi_b1), .B2(aoi_b2), .Y(n2));
  sg13g2_o21ai_1 u3 (.A1(n2), .A2(oai_a2), .B1(oai_b1), .Y(n3));
  sg13g2_xnor2_1 u4 (.A(n3), .B(xnor_b), .Y(n4));
  sg13g2_mux2_1 u5 (.A0(n4), .A1(mux_a1), .S(mux_s), .X(n5));
  sg13g2_buf_8 u6 (.A(n5), .X(out));
endmodule
