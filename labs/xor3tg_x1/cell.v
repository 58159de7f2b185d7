// swarl_xor3tg_x1: three-input XOR, two transmission-gate XNOR stages (x1 = A xnor B, Y = x1 xnor C)
module swarl_xor3tg_x1 (A, B, C, Y);
  input  A, B, C;
  output Y;
  wire   x1;
  assign x1 = ~(A ^ B);
  assign Y  = ~(x1 ^ C);
endmodule
