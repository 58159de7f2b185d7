// swarl_inv_x4: inverter, drive x4
module swarl_inv_x4 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
