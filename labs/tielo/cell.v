// swarl_tielo: constant 0, driven through a transistor
module swarl_tielo (Y);
  output Y;
  assign Y = 1'b0;
endmodule
