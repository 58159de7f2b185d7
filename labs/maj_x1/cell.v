// swarl_maj_x1: majority (full-adder carry), CO = AB + B.CI + CI.A
module swarl_maj_x1 (A, B, CI, CO);
  input A, B, CI;
  output CO;
  assign CO = (A & B) | (B & CI) | (CI & A);
endmodule
