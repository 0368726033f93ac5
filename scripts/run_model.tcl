# Model SNDR over fixed seeds

proc usage {} {
    puts stderr "usage: run_model.tcl ?-rtl FILE? ?-seeds LIST? ?-amplitude DBFS? ?-plusargs LIST? PARAMS WORK"
    exit 2
}

proc fail {message} {
    puts stderr "run_model: $message"
    puts "sndr_db = -1000"
    exit 1
}

set root [file dirname [file dirname [file normalize [info script]]]]
set options [dict create -rtl [file join $root rtl ovadsm_logic.sv] -seeds {1 2 3 4 5 6} \
                 -amplitude -6 -plusargs {}]
set arguments $argv
while {[llength $arguments] > 2} {
    set arguments [lassign $arguments key value]
    if {![dict exists $options $key]} usage
    dict set options $key $value
}
if {[llength $arguments] != 2} usage
lassign $arguments parameters work
set parameters [file normalize $parameters]
set work [file normalize $work]
foreach key [dict keys $options] {
    set [string range $key 1 end] [dict get $options $key]
}

# Record of 4096 clocks after 64 of start-up, tone in bin 41
set points 4096
set skip 64
set tone_bin 41

# Take the clock and the band from the lowpower label
if {![file readable $parameters]} {fail "cannot read $parameters"}
set stream [open $parameters r]
set labels [dict create]
while {[gets $stream line] >= 0} {
    set fields [regexp -all -inline {\S+} [lindex [split $line #] 0]]
    if {[llength $fields] == 2} {dict set labels {*}$fields}
}
close $stream
foreach name {lowpower period_s} {
    if {![dict exists $labels $name]} {fail "$parameters gives no $name"}
}
switch -- [dict get $labels lowpower] {
    0 {set rate 16e6; set band 500e3}
    1 {set rate 4e6; set band 125e3}
    default {fail "lowpower must be 0 or 1 in $parameters"}
}
set period [dict get $labels period_s]
if {![string is double -strict $period] || abs($period * $rate - 1.0) > 1e-6} {
    fail "period_s $period does not match the [expr {$rate / 1e6}] MHz clock that lowpower selects"
}
set frequency [expr {$tone_bin * $rate / $points}]
puts "run_model: $parameters, [expr {$rate / 1e6}] MHz clock, $band Hz band, tone $frequency Hz at $amplitude dBFS"

# Compile the model with the logic once
file mkdir $work
set image [file join $work ovadsm_model.vvp]
puts "run_model: compiling with $rtl"
if {[catch {exec iverilog -g2012 -o $image [file join $root model ovadsm_model.sv] $rtl 2>@1} message]} {
    fail "iverilog failed: $message"
}

# Run each seed and measure it
set figures {}
set failed 0
set logic_errors 0
foreach seed $seeds {
    set output [file join $work seed$seed.txt]
    file delete $output
    set command [list vvp -n $image +params=$parameters +out=$output +clocks=[expr {$skip + $points}] \
                     +seed=$seed +input=tone +amplitude_dbfs=$amplitude +frequency_hz=$frequency {*}$plusargs]
    if {[catch {exec {*}$command 2>@1} log]} {
        puts "seed $seed: the model failed: [string trim $log]"
        incr failed
        continue
    }
    if {![regexp {model_e2_max_lsb = (\S+)} $log -> e2]} {
        puts "seed $seed: the model printed no e2 figure"
        incr failed
        continue
    }
    if {[catch {exec python3 [file join $root scripts sndr.py] measure $output --rate $rate --band $band \
                    --bin $tone_bin --skip $skip --points $points 2>@1} report]
        || ![regexp {sndr_db = (\S+)} $report -> figure]} {
        puts "seed $seed: sndr failed: [string trim $report]"
        incr failed
        continue
    }
    if {![regexp {model_unit_count_errors = (\d+)} $log -> count_errors]
        || ![regexp {model_pointer_errors = (\d+)} $log -> pointer_errors]} {
        puts "seed $seed: the model printed no logic checks"
        incr failed
        continue
    }
    puts [format "seed %s: SNDR %s dB, e2 %s LSB, unit count errors %s, pointer errors %s" \
              $seed $figure $e2 $count_errors $pointer_errors]
    incr logic_errors [expr {$count_errors + $pointer_errors}]
    lappend figures $figure
}
if {$failed || ![llength $figures]} {fail "$failed of [llength $seeds] runs failed"}

# Report the worst seed
if {[catch {exec python3 [file join $root scripts sndr.py] worst {*}$figures} worst]} {fail $worst}
puts "model_logic_errors = $logic_errors"
puts $worst
if {$logic_errors} {
    puts stderr "run_model: the rotation selected units that the pointer rule does not give"
    exit 1
}
