// swarl_inv_x2: inverter, drive x2
module swarl_inv_x2 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
