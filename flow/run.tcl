# ovadsm logic flow and sign-off timing

set flow_dir [file dirname [file normalize [info script]]]
set root [file dirname $flow_dir]
if {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file join [file normalize $::env(SIGNOFF_DIR)] flow]
} else {
    set work [file join $root build flow]
}
set failed 0

proc fail {message} {
    puts "error: $message"
    foreach name {setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns} {
        puts "$name = -1000"
    }
    puts "route_violations = 1000"
    exit 1
}

foreach variable {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($variable)]} { fail "$variable is not set" }
}

# Start from an empty work folder
file delete -force $work
file mkdir $work
set log [file join $work flow.log]

# Run the stock flow to the end
puts "running the OpenROAD flow in $work (log in $log)"
set start [clock seconds]
if {[catch {
    exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $flow_dir config.mk] \
        WORK_HOME=$work FLOW_VARIANT=base NUM_CORES=1 finish >& $log
} message]} {
    puts [exec tail -n 30 $log]
    fail "the flow stopped"
}
puts "flow done in [expr {[clock seconds] - $start}] s"

set results [file join $work results sky130hd ovadsm_logic base]
set reports [file join $work reports sky130hd ovadsm_logic base]
foreach file [list $results/6_final.v $results/6_final.spef $reports/5_route_drc.rpt] {
    if {![file exists $file]} { fail "$file is missing" }
}

# Violations left by the detailed router, from its report and from the last count in its log
set report [open $reports/5_route_drc.rpt]
set violations [regexp -all -line {^\s*violation type:} [read $report]]
close $report
set route_log [file join $work logs sky130hd ovadsm_logic base 5_2_route.log]
if {![file exists $route_log]} { fail "$route_log is missing" }
set channel [open $route_log]
set counts [regexp -all -inline -line {Number of violations = (\d+)\.} [read $channel]]
close $channel
if {[llength $counts] == 0} { fail "the router's log gives no count of violations" }
set violations [expr {max($violations, [lindex $counts end])}]

# Timing at each corner alone
set libs $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set slack {}
foreach {corner lib} [list slow $libs/sky130_fd_sc_hd__ss_100C_1v60.lib fast $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib] {
    puts "timing the $corner corner"
    set ::env(LOGIC_LIB) $lib
    set ::env(LOGIC_NETLIST) $results/6_final.v
    set ::env(LOGIC_SPEF) $results/6_final.spef
    set ::env(LOGIC_SDC) [file join $flow_dir constraint.sdc]
    set sta_log [file join $work sta_$corner.log]
    if {[catch {exec sta -no_init -exit [file join $flow_dir sta.tcl] >& $sta_log}]} {
        puts [exec tail -n 20 $sta_log]
        fail "OpenSTA stopped at the $corner corner"
    }
    set text [read [set channel [open $sta_log]]]
    close $channel
    foreach check {setup hold} {
        if {![regexp -line "^${check}_slack_ns = (\\S+)$" $text -> value] || ![string is double -strict $value]} {
            fail "no $check slack at the $corner corner in $sta_log"
        }
        dict set slack ${check}_slack_${corner}_ns $value
    }
}

dict for {name value} $slack { puts "$name = $value" }
puts "route_violations = $violations"
