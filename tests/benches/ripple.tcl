# Swarl bench "ripple" in OpenSTA (sta -no_init -exit ripple.tcl): the instances of chain.sp as a
# Verilog netlist (figures.py writes ripple.v), no parasitics (the cells abut), A = 1 and B = 0 on
# every bit by case analysis, the input port's transition equal to the ngspice ramp's 20-80 % slew.
# Two reports: input rising (CI0 and CO15 fall), input falling (both rise).
read_liberty ${liberty}
read_verilog ${verilog}
link_design ripple
set_case_analysis 1 [get_ports one]
set_case_analysis 0 [get_ports zero]
set_input_transition ${slew} [get_ports in]
report_checks -unconstrained -rise_from [get_ports in] -to [get_ports out] -format full -fields {slew} -digits 5
report_checks -unconstrained -fall_from [get_ports in] -to [get_ports out] -format full -fields {slew} -digits 5
