// tb: the netlist block/swarl_block.v (with the cells' models, lib/swarl.v) against the golden
// model block/golden.v: every corner vector, then NVEC random vectors (+NVEC=n, +SEED=n).
`timescale 1ns/1ps
module tb;
  reg  [7:0] a, b, c;
  reg        ci;
  wire [7:0] s_n, s_g;
  wire [3:0] inc_n, inc_g, m_n, m_g, mn_n, mn_g, eqn_n, eqn_g, bx_n, bx_g, bxn_n, bxn_g;
  wire co_n, co_g, inc_co_n, inc_co_g, par_n, par_g, parn_n, parn_g, zero_n, zero_g, one_n, one_g;
  wire [1:0] nd_n, nd_g, nr_n, nr_g;
  wire [3:0] mx_n, mx_g;
  wire an_n, an_g, orr_n, orr_g, ao_n, ao_g, oa_n, oa_g;
  wire cs_n, cs_g, cc_n, cc_g, cco_n, cco_g;
  swarl_block dut (.a(a), .b(b), .c(c), .ci(ci), .s(s_n), .co(co_n), .inc(inc_n), .inc_co(inc_co_n),
    .par(par_n), .parn(parn_n), .m(m_n), .mn(mn_n), .eqn(eqn_n), .bx(bx_n), .bxn(bxn_n), .zero(zero_n), .one(one_n),
    .nd(nd_n), .nr(nr_n), .an(an_n), .orr(orr_n), .ao(ao_n), .oa(oa_n), .mx(mx_n),
    .cs(cs_n), .cc(cc_n), .cco(cco_n));
  swarl_block_golden gold (.a(a), .b(b), .c(c), .ci(ci), .s(s_g), .co(co_g), .inc(inc_g), .inc_co(inc_co_g),
    .par(par_g), .parn(parn_g), .m(m_g), .mn(mn_g), .eqn(eqn_g), .bx(bx_g), .bxn(bxn_g), .zero(zero_g), .one(one_g),
    .nd(nd_g), .nr(nr_g), .an(an_g), .orr(orr_g), .ao(ao_g), .oa(oa_g), .mx(mx_g),
    .cs(cs_g), .cc(cc_g), .cco(cco_g));
  wire [60:0] got  = {s_n, co_n, inc_n, inc_co_n, par_n, parn_n, m_n, mn_n, eqn_n, bx_n, bxn_n, zero_n, one_n,
                      nd_n, nr_n, an_n, orr_n, ao_n, oa_n, mx_n, cs_n, cc_n, cco_n};
  wire [60:0] want = {s_g, co_g, inc_g, inc_co_g, par_g, parn_g, m_g, mn_g, eqn_g, bx_g, bxn_g, zero_g, one_g,
                      nd_g, nr_g, an_g, orr_g, ao_g, oa_g, mx_g, cs_g, cc_g, cco_g};
  integer n, nvec, seed, errors, i;
  task check;
    begin
      #1;
      if (got !== want) begin
        errors = errors + 1;
        if (errors <= 10)
          $display("MISMATCH a=%h b=%h c=%h ci=%b: netlist %b golden %b", a, b, c, ci, got, want);
      end
      n = n + 1;
    end
  endtask
  initial begin
    if (!$value$plusargs("NVEC=%d", nvec)) nvec = 20000;
    if (!$value$plusargs("SEED=%d", seed)) seed = 1;
    errors = 0; n = 0;
    for (i = 0; i < 16; i = i + 1) begin     // corners: all 0 / all 1 patterns per operand
      a = {8{i[0]}}; b = {8{i[1]}}; c = {8{i[2]}}; ci = i[3]; check;
    end
    for (i = 0; i < nvec; i = i + 1) begin
      a = $random(seed); b = $random(seed); c = $random(seed); ci = $random(seed); check;
    end
    if (errors == 0) $display("PASS: %0d vectors, netlist == golden", n);
    else $display("FAIL: %0d of %0d vectors differ", errors, n);
    $finish;
  end
endmodule
