// swarl_tiehi: constant 1, driven through a transistor
module swarl_tiehi (Y);
  output Y;
  assign Y = 1'b1;
endmodule
