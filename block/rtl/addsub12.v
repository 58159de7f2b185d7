// addsub12: 12-bit adder-subtractor with overflow (issue 15).
// sub = 0: y = a + b; sub = 1: y = a - b, formed as a + ~b + 1 (two's complement).
// cout is the carry out of bit 11 (for a subtraction: 1 when a >= b unsigned, i.e. no borrow);
// ovf is the signed overflow: the operands as added (a and b, or a and ~b) have the same sign and
// y's sign differs from it.
module addsub12 (a, b, sub, y, cout, ovf);
  input  [11:0] a, b;
  input         sub;
  output [11:0] y;
  output        cout, ovf;

  wire [11:0] bx = b ^ {12{sub}};
  wire [12:0] s  = {1'b0, a} + {1'b0, bx} + {12'b0, sub};

  assign y    = s[11:0];
  assign cout = s[12];
  assign ovf  = (a[11] == bx[11]) && (y[11] != a[11]);
endmodule
