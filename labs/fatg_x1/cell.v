// swarl_fatg_x1: full adder, transmission-gate form (x = A ^ B; S = x ^ C; CO = x ? C : A)
module swarl_fatg_x1 (A, B, C, S, CO);
  input  A, B, C;
  output S, CO;
  wire   x;
  assign x  = A ^ B;
  assign S  = x ^ C;
  assign CO = x ? C : A;
endmodule
