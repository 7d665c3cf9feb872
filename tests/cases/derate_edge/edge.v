// One inverting and one non-inverting cell, each alone in a design, for the edge that a derate's -rise selects
module edge_inv (a, y);
  input a;
  output y;

  sg13g2_inv_1 u1 (.A(a), .Y(y));
endmodule

module edge_buf (a, y);
  input a;
  output y;

  sg13g2_buf_8 u1 (.A(a), .X(y));
endmodule
