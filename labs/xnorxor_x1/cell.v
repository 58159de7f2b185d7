// swarl_xnorxor_x1: XNOR/XOR pair, complementary static CMOS (16 transistors)
module swarl_xnorxor_x1 (A, B, X, XN);
  input  A, B;
  output X, XN;
  assign X  = A ^ B;
  assign XN = ~(A ^ B);
endmodule
