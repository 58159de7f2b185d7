* Swarl bench "chain": a 16-bit ripple of swarl_fatg_x1 in propagate (every A = 1, B = 0, so
* CO = CI through one transmission gate per bit), as the extracted netlists stand. Hand-written;
* tests/benches/figures.py fills the dollar-brace fields (string.Template) and runs ngspice -b.
*   VIN: a linear ramp (0-100 % over the 20-80 % slew / 0.6) up at T1, down at T2
*   XDRV: swarl_inv_x1 (extracted) from VIN to c0 = CI of bit 0
*   XFA0..XFA15: c(i) = CI of bit i, c(i+1) = its CO; the sums s(i) are left open
*   XLD: one swarl_inv_x1 input (extracted) loads c16 = CO of bit 15; its output is open
* Port orders (checked against the .subckt lines by the driver):
*   swarl_inv_x1  A Y VDD VSS
*   swarl_fatg_x1 A B C S CO VDD VSS
* Measured: dfall, drise: 50 % of c0 to 50 % of c16 (input rising gives c0 and c16 falling);
* tc0/tc16 rise and fall: 20-80 % transitions of c0 and c16 (s). KLU gives the same figures as
* the default solver here, to the printed digit, in half the time; 50 ps steps are within 0.02 %
* of 10 ps steps.
* ${what}
.lib cornerMOSlv.lib ${model}
.include ${inv_netlist}
.include ${fa_netlist}
.temp ${temp}
.option reltol=1e-4 seed=1 klu
VDD vdd 0 ${vdd}
VIN in 0 PWL(0 0 ${t1}n 0 ${t1r}n ${vdd} ${t2}n ${vdd} ${t2r}n 0)
XDRV in c0 vdd 0 swarl_inv_x1
XFA0 vdd 0 c0 s0 c1 vdd 0 swarl_fatg_x1
XFA1 vdd 0 c1 s1 c2 vdd 0 swarl_fatg_x1
XFA2 vdd 0 c2 s2 c3 vdd 0 swarl_fatg_x1
XFA3 vdd 0 c3 s3 c4 vdd 0 swarl_fatg_x1
XFA4 vdd 0 c4 s4 c5 vdd 0 swarl_fatg_x1
XFA5 vdd 0 c5 s5 c6 vdd 0 swarl_fatg_x1
XFA6 vdd 0 c6 s6 c7 vdd 0 swarl_fatg_x1
XFA7 vdd 0 c7 s7 c8 vdd 0 swarl_fatg_x1
XFA8 vdd 0 c8 s8 c9 vdd 0 swarl_fatg_x1
XFA9 vdd 0 c9 s9 c10 vdd 0 swarl_fatg_x1
XFA10 vdd 0 c10 s10 c11 vdd 0 swarl_fatg_x1
XFA11 vdd 0 c11 s11 c12 vdd 0 swarl_fatg_x1
XFA12 vdd 0 c12 s12 c13 vdd 0 swarl_fatg_x1
XFA13 vdd 0 c13 s13 c14 vdd 0 swarl_fatg_x1
XFA14 vdd 0 c14 s14 c15 vdd 0 swarl_fatg_x1
XFA15 vdd 0 c15 s15 c16 vdd 0 swarl_fatg_x1
XLD c16 ld vdd 0 swarl_inv_x1
.meas tran dfall trig v(c0) val=${half} fall=1 targ v(c16) val=${half} fall=1
.meas tran drise trig v(c0) val=${half} td=${t2}n rise=1 targ v(c16) val=${half} td=${t2}n rise=1
.meas tran tc0fall trig v(c0) val=${v80} fall=1 targ v(c0) val=${v20} fall=1
.meas tran tc16fall trig v(c16) val=${v80} fall=1 targ v(c16) val=${v20} fall=1
.meas tran tc0rise trig v(c0) val=${v20} td=${t2}n rise=1 targ v(c0) val=${v80} td=${t2}n rise=1
.meas tran tc16rise trig v(c16) val=${v20} td=${t2}n rise=1 targ v(c16) val=${v80} td=${t2}n rise=1
.meas tran vlow find v(c16) at=${t2}n
.meas tran vhigh find v(c16) at=${tlast}n
.tran ${tstep}p ${tend}n 0 ${tmax}p
.end
