// alu8: a small 8-bit ALU (issue 15).
//   op 0: y = a + b,  cout = carry out of bit 7
//   op 1: y = a - b,  cout = carry out of a + ~b + 1 (1 when a >= b unsigned: no borrow)
//   op 2: y = a & b,  op 3: y = a | b,  op 4: y = a ^ b  (cout = 0)
//   op 5, 6, 7: y = 0, cout = 0
module alu8 (a, b, op, y, cout);
  input  [7:0] a, b;
  input  [2:0] op;
  output [7:0] y;
  output       cout;

  wire [8:0] sum  = {1'b0, a} + {1'b0, b};
  wire [8:0] diff = {1'b0, a} + {1'b0, ~b} + 9'd1;

  reg [8:0] r;
  always @(*) begin
    case (op)
      3'd0:    r = sum;
      3'd1:    r = diff;
      3'd2:    r = {1'b0, a & b};
      3'd3:    r = {1'b0, a | b};
      3'd4:    r = {1'b0, a ^ b};
      default: r = 9'd0;
    endcase
  end

  assign y    = r[7:0];
  assign cout = r[8];
endmodule
