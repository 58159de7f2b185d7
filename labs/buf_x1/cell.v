// swarl_buf_x1: non-inverting buffer, drive x1
module swarl_buf_x1 (A, Y);
  input A;
  output Y;
  assign Y = A;
endmodule
