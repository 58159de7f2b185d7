* Swarl bench "leak": every cell held in every input state, one DC operating point. Hand-written;
* tests/benches/libbench.py fills the dollar-brace fields (string.Template) and runs ngspice -b, one
* thread. Each instance has its own VDD and VSS behind 0 V ammeters (static_inst.sp); its held-high
* inputs sit on its own VDD, so what a pass-gate cell draws through an input is counted; the
* leakage power is VDD x the current drawn from VDD (tests/benches/README.md).
* ${what}
.lib cornerMOSlv.lib ${model}
${includes}
.temp ${temp}
.option reltol=1e-4 abstol=1e-15 seed=1
VDD vdd 0 ${vdd}
${instances}
.control
op
${prints}
.endc
.end
