// swarl_nand2_x1: two-input NAND, drive x1
module swarl_nand2_x1 (A, B, Y);
  input A, B;
  output Y;
  assign Y = ~(A & B);
endmodule
