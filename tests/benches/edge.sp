* Swarl bench "edge": one cell, one input toggled once up and once down, the other inputs held at
* a rail, the output loaded with a capacitor to ground. Hand-written; tests/benches/figures.py
* fills the dollar-brace fields (string.Template) and runs it with ngspice -b.
*   edge 1: input rises from T1; edge 2: input falls from T2; each edge is followed by a settling
*   window. The edges are a PWL: either a linear ramp over slew / 0.6 or the "driver" shape
*   (shape.sp), whose 20-80 % lasts the Liberty slew.
* Measured per edge k (1 = input rising, 2 = input falling):
*   dk   50 % input to 50 % output delay                               (s)
*   sk   output 20-80 % (or 80-20 %) transition                        (s)
*   pdk  charge drawn from VDD over the whole edge window               (C, as i(VDD): < 0 drawn)
*   pvk  charge delivered into VSS over the whole edge window           (C, i(VSS) > 0 into VSS)
*   qak  charge drawn from the input source during the input's own 20-80 % (from T1A to T1B etc.)
*   vlk/vhk  the input voltage at the two ends of that 20-80 % window   (V)
*   vo1/vo2  the output at the end of each window (the driver checks it settled)
* VSS is a 0 V source so that what the cell returns to ground is seen; the load's other plate is
* on node 0, not on vss, so the load's own charge passes VSS only when the output falls.
* ${what}
.lib cornerMOSlv.lib ${model}
.include ${netlist}
.temp ${temp}
.option reltol=1e-4 abstol=1e-14 chgtol=1e-17 seed=1
VDD vdd 0 ${vdd}
VSS vss 0 0
VA in 0 PWL(${wave})
X1 ${ports} ${cell}
CL out 0 ${load}p
.meas tran d1 trig v(in) val=${half} rise=1 targ v(out) val=${half} ${e1}=1
.meas tran d2 trig v(in) val=${half} td=${t2}n fall=1 targ v(out) val=${half} td=${t2}n ${e2}=1
.meas tran s1 trig v(out) val=${s1a} td=${t1}n ${e1}=1 targ v(out) val=${s1b} td=${t1}n ${e1}=1
.meas tran s2 trig v(out) val=${s2a} td=${t2}n ${e2}=1 targ v(out) val=${s2b} td=${t2}n ${e2}=1
.meas tran pd1 integ i(VDD) from=${t1}n to=${t2}n
.meas tran pv1 integ i(VSS) from=${t1}n to=${t2}n
.meas tran pd2 integ i(VDD) from=${t2}n to=${tend}n
.meas tran pv2 integ i(VSS) from=${t2}n to=${tend}n
.meas tran qa1 integ i(VA) from=${t1a}n to=${t1b}n
.meas tran vl1 find v(in) at=${t1a}n
.meas tran vh1 find v(in) at=${t1b}n
.meas tran qa2 integ i(VA) from=${t2a}n to=${t2b}n
.meas tran vl2 find v(in) at=${t2a}n
.meas tran vh2 find v(in) at=${t2b}n
.meas tran vo1 find v(out) at=${t2}n
.meas tran vo2 find v(out) at=${tlast}n
.tran ${tstep}p ${tend}n 0 ${tmax}p
.end
