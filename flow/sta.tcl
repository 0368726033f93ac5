# Slack of the routed logic at one corner

read_liberty $::env(LOGIC_LIB)
read_verilog $::env(LOGIC_NETLIST)
link_design ovadsm_logic
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)
read_spef $::env(LOGIC_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

# Worst slack of each check, or a failing value when nothing is timed
foreach {check delay} {setup max hold min} {
    set ends [find_timing_paths -path_delay $delay -sort_by_slack -group_path_count 1]
    if {[llength $ends] == 0} {
        puts "no $check paths were found"
        puts "${check}_slack_ns = -1000"
        continue
    }
    set worst [get_property [lindex $ends 0] slack]
    puts [format "%s_slack_ns = %.3f" $check $worst]
}
