// swarl_cmp42_x1: 4:2 compressor, X1 + X2 + X3 + X4 + CI = S + 2 * (C + CO); CO does not depend on CI.
// Two mirror full adders (labs/mfa_x1) in series: FA1 on (X2, X3, X1), FA2 on (X4, CI, s1).
module swarl_cmp42_x1 (X1, X2, X3, X4, CI, S, C, CO);
  input  X1, X2, X3, X4, CI;
  output S, C, CO;
  wire   cn1, sn1, s1, cn2, sn2;
  assign cn1 = ~((X2 & X3) | (X1 & (X2 | X3)));              // FA1 carry stage
  assign sn1 = ~((X2 & X3 & X1) | (cn1 & (X2 | X3 | X1)));   // FA1 sum stage (cn1 gates it)
  assign CO  = ~cn1;
  assign s1  = ~sn1;
  assign cn2 = ~((X4 & CI) | (s1 & (X4 | CI)));              // FA2 carry stage
  assign sn2 = ~((X4 & CI & s1) | (cn2 & (X4 | CI | s1)));   // FA2 sum stage
  assign C   = ~cn2;
  assign S   = ~sn2;
endmodule
