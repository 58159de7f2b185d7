// swarl_xor3_x1: three-input XOR, two-level static CMOS (x1 = A ^ B, Y = x1 ^ C)
module swarl_xor3_x1 (A, B, C, Y);
  input  A, B, C;
  output Y;
  wire   x1;
  assign x1 = A ^ B;
  assign Y  = x1 ^ C;
endmodule
