// Random logic: AND/OR/NAND/NOR-class functions and a 2:1 multiplexer.
module mux_and (input a, input b, input c, input sel, output y, output z);
  assign y = sel ? (a & b) : (b | c);
  assign z = ~(a & c) | (b & ~sel);
endmodule
