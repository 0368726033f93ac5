# Channel logic: RTL bench, reset test and OpenROAD flow

.PHONY: logic flow

# Testbench and reset test in Icarus, in build/logic
logic:
	tclsh scripts/logic_bench.tcl

# Stock OpenROAD flow on one thread in build/flow, then OpenSTA at the slow and fast corners
flow:
	tclsh flow/run.tcl
