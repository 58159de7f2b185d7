* Swarl bench "arcs": many instances of one cell in one deck, each with its own supply ammeters, so
* that one ngspice process measures every arc, table point and input waveform of a cell at a corner.
* Hand-written; tests/benches/libbench.py fills the dollar-brace fields (string.Template) and runs
* ngspice -b, one thread.
*   sources: one PWL source per group (table point x input waveform): the group's input goes up
*               at T1 and down at T2 (a linear ramp of slew / 0.6 or the kit inv_1's own edge,
*               shape.sp, whose 20-80 % lasts the slew)
*   instances: arc_inst.sp per instance (switching) or static_inst.sp (held in one state: leakage)
*   measures: arc_meas.sp per switching instance, static_meas.sp per static one (control language:
*               the transition thresholds are 20 % and 80 % of the swing the output settled to, which
*               is the rail for a static output and VDD - Vtn for a pass-gate high)
* The loads sit on node 0, not on the instance's VSS: the load's own charge passes the VSS ammeter
* only when the output falls (the kit's convention, tests/benches/README.md).
* ${what}
.lib cornerMOSlv.lib ${model}
${includes}
.temp ${temp}
.option reltol=${reltol} abstol=1e-12 chgtol=1e-15 seed=1
VDD vdd 0 ${vdd}
${sources}
${instances}
.tran ${tstep}p ${tend}n 0 ${tmax}p
.control
run
${measures}
.endc
.end
