// cmp16: 16-bit unsigned magnitude comparator (issue 15): lt = (a < b), eq = (a == b).
module cmp16 (a, b, lt, eq);
  input  [15:0] a, b;
  output        lt, eq;

  assign lt = a < b;
  assign eq = a == b;
endmodule
