* Swarl bench "walk": the levels a cell's outputs settle to along a closed walk over its input cube
* (every input vector, every single-input change in both directions: an Euler circuit of the directed
* n-cube), each vector held for a fixed time, a capacitor on every output. Hand-written;
* tests/benches/reports_bench.py fills the dollar-brace fields (string.Template) and runs ngspice -b,
* one thread. Each input is a PWL source with linear ramps; each output level is read at the end of
* every vector (measures v<out>_<vector number>).
* ${what}
.lib cornerMOSlv.lib ${model}
.include ${netlist}
.temp ${temp}
.option reltol=1e-4 abstol=1e-14 seed=1
VDD vdd 0 ${vdd}
VSS vss 0 0
${sources}
X1 ${ports} ${cell}
${loads}
.tran ${tstep}p ${tend}n 0 ${tmax}p
.control
run
${measures}
.endc
.end
