// swarl_inv_x1: inverter, drive x1
module swarl_inv_x1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
