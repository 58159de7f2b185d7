// An 8-input parity tree: XOR only. Yosys's plain `synth; abc -liberty` must map it onto Swarl cells.
module parity8 (input [7:0] d, output p);
  assign p = ^d;
endmodule
