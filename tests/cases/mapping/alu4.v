// 4-bit adder and three bitwise functions of a and b, one of them chosen by sel
module alu4 (
  input  [3:0] a,
  input  [3:0] b,
  input        cin,
  input  [1:0] sel,
  output [3:0] y,
  output       cout
);
  wire [4:0] sum = a + b + cin;

  assign cout = sum[4];
  assign y = sel == 2'd0 ? sum[3:0] :
             sel == 2'd1 ? a & b :
             sel == 2'd2 ? a | b :
                           a ^ b;
endmodule
