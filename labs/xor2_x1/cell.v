// swarl_xor2_x1: two-input exclusive OR
module swarl_xor2_x1 (A, B, Y);
  input A, B;
  output Y;
  assign Y = A ^ B;
endmodule
