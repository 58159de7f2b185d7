// A 4-bit adder with carry in and out: what a standard flow meets first in a datapath.
module add4 (input [3:0] a, input [3:0] b, input ci, output [3:0] s, output co);
  assign {co, s} = a + b + ci;
endmodule
