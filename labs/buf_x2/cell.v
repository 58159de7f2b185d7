// swarl_buf_x2: non-inverting buffer, drive x2
module swarl_buf_x2 (A, Y);
  input A;
  output Y;
  assign Y = A;
endmodule
