// swarl_fa_map: Yosys techmap file (not a design) for block/synth.py's arith script on Swarl.
// Yosys's $fa (inputs A B C, carry X, sum Y; what extract_fa finds in the gate netlist) becomes
// swarl_mfa_x1 (A B CI -> S CO); a half adder, which extract_fa writes as a $fa with one input tied
// to 0, becomes swarl_ha_x1 (A B -> S CO). The shape of the ORFS platforms' cells_adders_*.v.
(* techmap_celltype = "$fa" *)
module swarl_fa_map (A, B, C, X, Y);
  parameter WIDTH = 1;
  (* force_downto *) input  [WIDTH-1:0] A, B, C;
  (* force_downto *) output [WIDTH-1:0] X, Y;

  parameter _TECHMAP_CONSTVAL_A_ = WIDTH'bx;
  parameter _TECHMAP_CONSTVAL_B_ = WIDTH'bx;
  parameter _TECHMAP_CONSTVAL_C_ = WIDTH'bx;

  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : bit
      if (_TECHMAP_CONSTVAL_C_[i] === 1'b0) begin : ha_c0
        swarl_ha_x1 ha (.A(A[i]), .B(B[i]), .S(Y[i]), .CO(X[i]));
      end else if (_TECHMAP_CONSTVAL_B_[i] === 1'b0) begin : ha_b0
        swarl_ha_x1 ha (.A(A[i]), .B(C[i]), .S(Y[i]), .CO(X[i]));
      end else if (_TECHMAP_CONSTVAL_A_[i] === 1'b0) begin : ha_a0
        swarl_ha_x1 ha (.A(B[i]), .B(C[i]), .S(Y[i]), .CO(X[i]));
      end else begin : fa
        swarl_mfa_x1 fa (.A(A[i]), .B(B[i]), .CI(C[i]), .S(Y[i]), .CO(X[i]));
      end
    end
  endgenerate
endmodule
