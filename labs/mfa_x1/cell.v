// swarl_mfa_x1: full adder, 28-transistor mirror form (cn = !carry, sn = !sum, then two inverters)
module swarl_mfa_x1 (A, B, CI, S, CO);
  input  A, B, CI;
  output S, CO;
  wire   cn, sn;
  assign cn = ~((A & B) | (CI & (A | B)));
  assign sn = ~((A & B & CI) | (cn & (A | B | CI)));  // cn (not the carry) gates the sum stage
  assign CO = ~cn;
  assign S  = ~sn;
endmodule
