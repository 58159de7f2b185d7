// swarl_buf_x4: non-inverting buffer, drive x4
module swarl_buf_x4 (A, Y);
  input A;
  output Y;
  assign Y = A;
endmodule
