// A 4-bit ALU slice: add (with carry out), AND, OR, XOR chosen by op: a datapath slice with a decoder.
module alu4 (input [3:0] a, input [3:0] b, input [1:0] op, output [3:0] y, output c);
  wire [4:0] sum = a + b;
  assign y = op == 2'd0 ? sum[3:0] : op == 2'd1 ? a & b : op == 2'd2 ? a | b : a ^ b;
  assign c = op == 2'd0 & sum[4];
endmodule
