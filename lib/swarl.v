// Swarl behavioural models, one module per cell; concatenated from labs/*/cell.v by make

// labs/and2_x1/cell.v
// swarl_and2_x1: two-input AND, drive x1
module swarl_and2_x1 (A, B, Y);
  input A, B;
  output Y;
  assign Y = A & B;
endmodule

// labs/aoi21_x1/cell.v
// swarl_aoi21_x1: AND-OR-invert, Y = !((A1 & A2) | B1)
module swarl_aoi21_x1 (A1, A2, B1, Y);
  input A1, A2, B1;
  output Y;
  assign Y = ~((A1 & A2) | B1);
endmodule

// labs/buf_x1/cell.v
// swarl_buf_x1: non-inverting buffer, drive x1
module swarl_buf_x1 (A, Y);
  input A;
  output Y;
  assign Y = A;
endmodule

// labs/buf_x2/cell.v
// swarl_buf_x2: non-inverting buffer, drive x2
module swarl_buf_x2 (A, Y);
  input A;
  output Y;
  assign Y = A;
endmodule

// labs/buf_x4/cell.v
// swarl_buf_x4: non-inverting buffer, drive x4
module swarl_buf_x4 (A, Y);
  input A;
  output Y;
  assign Y = A;
endmodule

// labs/cmp42_x1/cell.v
// swarl_cmp42_x1: 4:2 compressor, X1 + X2 + X3 + X4 + CI = S + 2 * (C + CO); CO does not depend on CI.
// Two mirror full adders (labs/mfa_x1) in series: FA1 on (X2, X3, X1), FA2 on (X4, CI, s1).
module swarl_cmp42_x1 (X1, X2, X3, X4, CI, S, C, CO);
  input  X1, X2, X3, X4, CI;
  output S, C, CO;
  wire   cn1, sn1, s1, cn2, sn2;
  assign cn1 = ~((X2 & X3) | (X1 & (X2 | X3)));              // FA1 carry stage
  assign sn1 = ~((X2 & X3 & X1) | (cn1 & (X2 | X3 | X1)));   // FA1 sum stage (cn1 gates it)
  assign CO  = ~cn1;
  assign s1  = ~sn1;
  assign cn2 = ~((X4 & CI) | (s1 & (X4 | CI)));              // FA2 carry stage
  assign sn2 = ~((X4 & CI & s1) | (cn2 & (X4 | CI | s1)));   // FA2 sum stage
  assign C   = ~cn2;
  assign S   = ~sn2;
endmodule

// labs/fatg_x1/cell.v
// swarl_fatg_x1: full adder, transmission-gate form (x = A ^ B; S = x ^ C; CO = x ? C : A)
module swarl_fatg_x1 (A, B, C, S, CO);
  input  A, B, C;
  output S, CO;
  wire   x;
  assign x  = A ^ B;
  assign S  = x ^ C;
  assign CO = x ? C : A;
endmodule

// labs/fill_x1/cell.v
// swarl_fill_x1: filler, no logic and no signal ports
module swarl_fill_x1 ();
endmodule

// labs/fill_x2/cell.v
// swarl_fill_x2: filler, no logic and no signal ports
module swarl_fill_x2 ();
endmodule

// labs/fill_x4/cell.v
// swarl_fill_x4: filler, no logic and no signal ports
module swarl_fill_x4 ();
endmodule

// labs/fill_x8/cell.v
// swarl_fill_x8: filler, no logic and no signal ports
module swarl_fill_x8 ();
endmodule

// labs/ha_x1/cell.v
// swarl_ha_x1: half adder
module swarl_ha_x1 (A, B, S, CO);
  input A, B;
  output S, CO;
  assign S = A ^ B;
  assign CO = A & B;
endmodule

// labs/inv_x1/cell.v
// swarl_inv_x1: inverter, drive x1
module swarl_inv_x1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule

// labs/inv_x2/cell.v
// swarl_inv_x2: inverter, drive x2
module swarl_inv_x2 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule

// labs/inv_x4/cell.v
// swarl_inv_x4: inverter, drive x4
module swarl_inv_x4 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule

// labs/maj_x1/cell.v
// swarl_maj_x1: majority (full-adder carry), CO = AB + B.CI + CI.A
module swarl_maj_x1 (A, B, CI, CO);
  input A, B, CI;
  output CO;
  assign CO = (A & B) | (B & CI) | (CI & A);
endmodule

// labs/mfa_x1/cell.v
// swarl_mfa_x1: full adder, 28-transistor mirror form (cn = !carry, sn = !sum, then two inverters)
module swarl_mfa_x1 (A, B, CI, S, CO);
  input  A, B, CI;
  output S, CO;
  wire   cn, sn;
  assign cn = ~((A & B) | (CI & (A | B)));
  assign sn = ~((A & B & CI) | (cn & (A | B | CI)));  // cn (not the carry) gates the sum stage
  assign CO = ~cn;
  assign S  = ~sn;
endmodule

// labs/mux2_x1/cell.v
// swarl_mux2_x1: two-input multiplexer, Y = S ? A1 : A0
module swarl_mux2_x1 (A0, A1, S, Y);
  input A0, A1, S;
  output Y;
  assign Y = S ? A1 : A0;
endmodule

// labs/nand2_x1/cell.v
// swarl_nand2_x1: two-input NAND, drive x1
module swarl_nand2_x1 (A, B, Y);
  input A, B;
  output Y;
  assign Y = ~(A & B);
endmodule

// labs/nor2_x1/cell.v
// swarl_nor2_x1: two-input NOR, drive x1
module swarl_nor2_x1 (A, B, Y);
  input A, B;
  output Y;
  assign Y = ~(A | B);
endmodule

// labs/oai21_x1/cell.v
// swarl_oai21_x1: OR-AND-invert, Y = !((A1 | A2) & B1)
module swarl_oai21_x1 (A1, A2, B1, Y);
  input A1, A2, B1;
  output Y;
  assign Y = ~((A1 | A2) & B1);
endmodule

// labs/or2_x1/cell.v
// swarl_or2_x1: two-input OR, drive x1
module swarl_or2_x1 (A, B, Y);
  input A, B;
  output Y;
  assign Y = A | B;
endmodule

// labs/tap/cell.v
// swarl_tap: well and substrate tap, no logic and no signal ports
module swarl_tap ();
endmodule

// labs/tiehi/cell.v
// swarl_tiehi: constant 1, driven through a transistor
module swarl_tiehi (Y);
  output Y;
  assign Y = 1'b1;
endmodule

// labs/tielo/cell.v
// swarl_tielo: constant 0, driven through a transistor
module swarl_tielo (Y);
  output Y;
  assign Y = 1'b0;
endmodule

// labs/xnor2_x1/cell.v
// swarl_xnor2_x1: two-input exclusive NOR
module swarl_xnor2_x1 (A, B, Y);
  input A, B;
  output Y;
  assign Y = !(A ^ B);
endmodule

// labs/xnorxor7t_x1/cell.v
// swarl_xnorxor7t_x1: exclusive NOR and OR of A, B (7-transistor pass-gate circuit)
module swarl_xnorxor7t_x1 (A, B, X, XN);
  input A, B;
  output X, XN;
  assign X = A ^ B;
  assign XN = !(A ^ B);
endmodule

// labs/xnorxor_x1/cell.v
// swarl_xnorxor_x1: XNOR/XOR pair, complementary static CMOS (16 transistors)
module swarl_xnorxor_x1 (A, B, X, XN);
  input  A, B;
  output X, XN;
  assign X  = A ^ B;
  assign XN = ~(A ^ B);
endmodule

// labs/xor2_x1/cell.v
// swarl_xor2_x1: two-input exclusive OR
module swarl_xor2_x1 (A, B, Y);
  input A, B;
  output Y;
  assign Y = A ^ B;
endmodule

// labs/xor3_x1/cell.v
// swarl_xor3_x1: three-input XOR, two-level static CMOS (x1 = A ^ B, Y = x1 ^ C)
module swarl_xor3_x1 (A, B, C, Y);
  input  A, B, C;
  output Y;
  wire   x1;
  assign x1 = A ^ B;
  assign Y  = x1 ^ C;
endmodule

// labs/xor3pg_x1/cell.v
// swarl_xor3pg_x1: three-input XOR, 8-transistor pass-gate form (x1 = A xnor B, Y = x1 xnor C)
module swarl_xor3pg_x1 (A, B, C, Y);
  input  A, B, C;
  output Y;
  wire   x1;
  assign x1 = ~(A ^ B);
  assign Y  = ~(x1 ^ C);
endmodule

// labs/xor3tg_x1/cell.v
// swarl_xor3tg_x1: three-input XOR, two transmission-gate XNOR stages (x1 = A xnor B, Y = x1 xnor C)
module swarl_xor3tg_x1 (A, B, C, Y);
  input  A, B, C;
  output Y;
  wire   x1;
  assign x1 = ~(A ^ B);
  assign Y  = ~(x1 ^ C);
endmodule
