// swarl_ha_x1: half adder
module swarl_ha_x1 (A, B, S, CO);
  input A, B;
  output S, CO;
  assign S = A ^ B;
  assign CO = A & B;
endmodule
