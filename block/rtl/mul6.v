// mul6: 6 x 6 unsigned multiplier (issue 15): p = a * b, the full 12-bit product.
module mul6 (a, b, p);
  input  [5:0]  a, b;
  output [11:0] p;

  assign p = a * b;
endmodule
