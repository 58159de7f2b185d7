// An 8-bit unsigned magnitude comparator: 16 inputs, checked on random vectors with a fixed seed.
module cmp8 (input [7:0] a, input [7:0] b, output lt, output eq, output gt);
  assign lt = a < b;
  assign eq = a == b;
  assign gt = a > b;
endmodule
