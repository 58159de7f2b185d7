// swarl_xnorxor7t_x1: exclusive NOR and OR of A, B (7-transistor pass-gate circuit)
module swarl_xnorxor7t_x1 (A, B, X, XN);
  input A, B;
  output X, XN;
  assign X = A ^ B;
  assign XN = !(A ^ B);
endmodule
