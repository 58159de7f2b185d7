// swarl_oai21_x1: OR-AND-invert, Y = !((A1 | A2) & B1)
module swarl_oai21_x1 (A1, A2, B1, Y);
  input A1, A2, B1;
  output Y;
  assign Y = ~((A1 | A2) & B1);
endmodule
