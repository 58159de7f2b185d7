* ${k}: settled levels before edge 1 (input up), after it, after edge 2 (input down), and a little
* before the ends of the windows (the driver checks the output stopped moving)
meas tran ${k}_l0 find v(${out}) at=${t1}n
meas tran ${k}_l1 find v(${out}) at=${t2}n
meas tran ${k}_m1 find v(${out}) at=${t2m}n
meas tran ${k}_l2 find v(${out}) at=${t3}n
meas tran ${k}_m2 find v(${out}) at=${t3m}n
let ${k}_a1 = ${k}_l0 + 0.2 * (${k}_l1 - ${k}_l0)
let ${k}_b1 = ${k}_l0 + 0.8 * (${k}_l1 - ${k}_l0)
let ${k}_a2 = ${k}_l1 + 0.2 * (${k}_l2 - ${k}_l1)
let ${k}_b2 = ${k}_l1 + 0.8 * (${k}_l2 - ${k}_l1)
* delays 50 % of VDD in to 50 % of VDD out; transitions 20-80 % of the settled swing
meas tran ${k}_d1 trig v(${gin}) val=${half} td=${t1}n rise=1 targ v(${out}) val=${half} td=${t1}n ${e1}=1
meas tran ${k}_d2 trig v(${gin}) val=${half} td=${t2}n fall=1 targ v(${out}) val=${half} td=${t2}n ${e2}=1
meas tran ${k}_s1 trig v(${out}) val=$$&${k}_a1 td=${t1}n ${e1}=1 targ v(${out}) val=$$&${k}_b1 td=${t1}n ${e1}=1
meas tran ${k}_s2 trig v(${out}) val=$$&${k}_a2 td=${t2}n ${e2}=1 targ v(${out}) val=$$&${k}_b2 td=${t2}n ${e2}=1
* charge drawn from VDD and delivered into VSS over each edge's window; the input's charge over its own 20-80 %
* (qa) and over each edge's whole window (qf)
meas tran ${k}_pd1 integ i(VD${k}) from=${t1}n to=${t2}n
meas tran ${k}_pv1 integ i(VS${k}) from=${t1}n to=${t2}n
meas tran ${k}_pd2 integ i(VD${k}) from=${t2}n to=${t3}n
meas tran ${k}_pv2 integ i(VS${k}) from=${t2}n to=${t3}n
meas tran ${k}_qa1 integ i(VI${k}) from=${i1a}n to=${i1b}n
meas tran ${k}_qa2 integ i(VI${k}) from=${i2a}n to=${i2b}n
meas tran ${k}_qf1 integ i(VI${k}) from=${t1}n to=${t2}n
meas tran ${k}_qf2 integ i(VI${k}) from=${t2}n to=${t3}n
