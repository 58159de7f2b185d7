// swarl_and2_x1: two-input AND, drive x1
module swarl_and2_x1 (A, B, Y);
  input A, B;
  output Y;
  assign Y = A & B;
endmodule
