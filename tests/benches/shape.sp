* Swarl bench "shape": the input waveform that reproduces the kit's Liberty. Hand-written;
* tests/benches/figures.py fills the dollar-brace fields (string.Template) and runs ngspice -b.
* The kit's sg13g2_inv_1 (schematic netlist) at typ, driven by a 1 ps step, drives 0.1 pF:
*   edge 1: its input falls at 0.1 ns, so its output RISES;
*   edge 2: its input rises at 5 ns, so its output FALLS.
* The driver reads v(out), normalizes each edge to its own 20-80 % time and uses that shape, time-
* scaled so that its 20-80 % equals the Liberty slew, as the input of the edge bench ("driver"
* waveform). A linear ramp of slew / 0.6 puts the kit's inv_1 delays 9-12 % short at mid-table
* points; this shape puts them within 1 % (tests/benches/README.md). The shape does not depend on
* the load chosen here (0.03 and 0.3 pF give the same normalized edges to 0.1 %).
.lib cornerMOSlv.lib mos_tt
.include ${kit_netlist}
.temp 25
.option reltol=1e-4 seed=1
VDD vdd 0 1.2
VA in 0 PWL(0 1.2 0.1n 1.2 0.101n 0 5n 0 5.001n 1.2)
X1 out in vdd 0 sg13g2_inv_1
CL out 0 0.1p
.tran 0.1p 10n 0 0.5p
.control
run
wrdata ${outfile} v(out)
.endc
.end
