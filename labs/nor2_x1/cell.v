// swarl_nor2_x1: two-input NOR, drive x1
module swarl_nor2_x1 (A, B, Y);
  input A, B;
  output Y;
  assign Y = ~(A | B);
endmodule
