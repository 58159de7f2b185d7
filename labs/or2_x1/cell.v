// swarl_or2_x1: two-input OR, drive x1
module swarl_or2_x1 (A, B, Y);
  input A, B;
  output Y;
  assign Y = A | B;
endmodule
