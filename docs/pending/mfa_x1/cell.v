// swarl_mfa_x1: full adder, 28-transistor mirror form (cn = !carry, sn = !sum, then two inverters)
module swarl_mfa_x1 (A, B, C, S, CO);
  input  A, B, C;
  output S, CO;
  wire   cn, sn;
  assign cn = ~((A & B) | (C & (A | B)));
  assign sn = ~((A & B & C) | (~cn & (A | B | C)));
  assign CO = ~cn;
  assign S  = ~sn;
endmodule
