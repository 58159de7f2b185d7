// swarl_mux2_x1: two-input multiplexer, Y = S ? A1 : A0
module swarl_mux2_x1 (A0, A1, S, Y);
  input A0, A1, S;
  output Y;
  assign Y = S ? A1 : A0;
endmodule
