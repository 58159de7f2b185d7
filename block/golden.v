// swarl_block_golden: behavioural model of the block (hand-written; the reference for
// block/tb.v). The netlist block/swarl_block.v must compute the same function.
module swarl_block_golden (a, b, c, ci, s, co, inc, inc_co, par, parn, m, mn, eqn, bx, bxn, zero, one,
                           nd, nr, an, orr, ao, oa, mx, cs, cc, cco);
  input  [7:0] a, b, c;
  input        ci;
  output [7:0] s;
  output       co;
  output [3:0] inc;
  output       inc_co;
  output       par, parn;
  output [3:0] m, mn, eqn, bx, bxn;
  output       zero, one;
  output [1:0] nd, nr;
  output       an, orr, ao, oa;
  output [3:0] mx;
  output       cs, cc, cco;
  wire   [7:0] maj = (a & b) | (b & c) | (a & c);
  assign {co, s}       = a + b + ci;
  assign {inc_co, inc} = c[3:0] + 4'd1;
  assign par  = ^(a ^ b ^ c);
  assign parn = ~par;
  assign m    = maj[3:0];
  assign mn   = ~maj[3:0];
  assign eqn  = ~(a[3:0] ^ b[3:0]);
  assign bx   = b[7:4] ^ c[7:4];
  assign bxn  = ~(b[7:4] ^ c[7:4]);
  assign zero = 1'b0;
  assign one  = 1'b1;
  // logic gates: NAND2, NOR2, AND2, OR2, AOI21, OAI21, MUX2 (select c, bit by bit)
  assign nd   = ~(a[5:4] & c[5:4]);
  assign nr   = ~(a[7:6] | c[7:6]);
  assign an   = b[5] & c[4];
  assign orr  = b[6] | c[5];
  assign ao   = ~((a[4] & b[7]) | c[6]);
  assign oa   = ~((a[5] | b[4]) & c[7]);
  assign mx   = (c[7:4] & b[7:4]) | (~c[7:4] & a[7:4]);
  // 4:2 compressor of a[0], b[0], c[0], a[1] and ci: a[0]+b[0]+c[0]+a[1]+ci = cs + 2 (cc + cco)
  wire   t4   = a[0] ^ b[0] ^ c[0] ^ a[1];
  assign cs   = t4 ^ ci;
  assign cc   = t4 ? ci : a[1];
  assign cco  = maj[0];
endmodule
