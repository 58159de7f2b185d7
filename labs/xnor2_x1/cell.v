// swarl_xnor2_x1: two-input exclusive NOR
module swarl_xnor2_x1 (A, B, Y);
  input A, B;
  output Y;
  assign Y = !(A ^ B);
endmodule
