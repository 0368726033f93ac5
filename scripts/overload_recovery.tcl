# Overload recovery from the converter's codes

proc fail {message} {
    puts stderr "overload_recovery: $message"
    exit 1
}

# Read the arguments
set options [dict create -burst 100 -first 2 -clocks 140 -reference 0.8 -bound 0.3125]
if {[info exists ::env(SIGNOFF_DIR)]} {dict set options -file [file join $::env(SIGNOFF_DIR) codes.txt]}
if {[info exists ::env(SIGNOFF_VDD)]} {dict set options -vdd $::env(SIGNOFF_VDD)}
if {[llength $argv] % 2} {fail "usage: overload_recovery.tcl ?-file CODES? ?-vdd VOLTS? ?-burst CLOCKS? ?-clocks N?"}
foreach {key value} $argv {
    if {![dict exists $options $key] && $key ni {-file -vdd}} {fail "unknown option $key"}
    dict set options $key $value
}
foreach key {-file -vdd} {
    if {![dict exists $options $key]} {fail "no $key given and no signoff environment"}
}
dict with options {}
set threshold [expr {${-vdd} / 2.0}]

# Load the table
if {![file readable ${-file}]} {fail "cannot read ${-file}"}
set stream [open ${-file} r]
set names [lrange [regexp -all -inline {\S+} [gets $stream]] 1 end]
set wanted {u p1e p2e overload}
for {set unit 0} {$unit < 15} {incr unit} {lappend wanted unit$unit}
foreach name $wanted {
    set column($name) [lsearch -exact $names $name]
    if {$column($name) < 0} {fail "column $name missing from ${-file}"}
}
set times {}
set rows {}
while {[gets $stream line] >= 0} {
    set fields [regexp -all -inline {\S+} $line]
    if {![llength $fields]} continue
    if {[llength $fields] != [llength $names] + 1} {fail "a line of ${-file} has [llength $fields] fields"}
    foreach field $fields {
        if {![string is double -strict $field]} {fail "${-file} holds '$field'"}
    }
    lappend times [lindex $fields 0]
    lappend rows [lrange $fields 1 end]
}
close $stream
puts "overload_recovery: read [llength $rows] points"

# Find the falling edges of a phase
proc falling_edges {name} {
    global times rows column threshold
    set edges {}
    set previous {}
    foreach time $times row $rows {
        set level [expr {[lindex $row $column($name)] > $threshold}]
        if {$previous eq "1" && $level == 0} {lappend edges $time}
        set previous $level
    }
    return $edges
}

proc sample {time} {
    global times rows
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0} {fail "no data at $time s"}
    return [lindex $rows $index]
}

# Take each clock's units at the end of P2 and its input as P1E fell before it,
# dropping the edges of the clock generator's start-up as the converter check does
set falls [falling_edges p2e]
set p1_ends [falling_edges p1e]
if {[llength $falls] < 3} {fail "P2E falls [llength $falls] times"}
set period [expr {([lindex $falls end] - [lindex $falls 1]) / ([llength $falls] - 2)}]
set p2_ends {}
foreach edge $falls {
    if {$edge < 0.3 * $period} continue
    if {[llength $p2_ends] && $edge - [lindex $p2_ends end] < 0.5 * $period} continue
    lappend p2_ends $edge
}
set p2_ends [lrange $p2_ends 1 end]
set last [expr {${-first} + ${-clocks} - 1}]
if {[llength $p2_ends] <= $last} {fail "the run holds [llength $p2_ends] clocks, [expr {$last + 1}] are needed"}

set overload_clocks 0
for {set clock ${-first}} {$clock <= $last} {incr clock} {
    set end [lindex $p2_ends $clock]
    set row [sample [expr {$end - 50e-12}]]
    set high 0
    for {set unit 0} {$unit < 15} {incr unit} {
        if {[lindex $row $column(unit$unit)] > $threshold} {incr high}
    }
    set y($clock) [expr {(2.0 * $high - 15) / 16}]
    if {[lindex $row $column(overload)] > $threshold} {incr overload_clocks}
    set input_edge {}
    foreach edge $p1_ends {
        if {$edge > $end - 0.75 * $period && $edge < $end} {set input_edge $edge}
    }
    if {$input_edge eq ""} {fail "no P1 before the end of clock $clock"}
    set u($clock) [expr {[lindex [sample [expr {$input_edge - 50e-12}]] $column(u)] / ${-reference}}]
}

# A working loop keeps |Y - U| within 4/16 (the noise transfer's peak on E2) plus the
# input's half-clock skew; recovery is the first clock after the burst from which it holds
set burst_end [expr {${-first} + ${-burst}}]
set recovered -1
for {set clock $last} {$clock >= $burst_end} {incr clock -1} {
    if {abs($y($clock) - $u($clock)) > ${-bound}} break
    set recovered $clock
}
set tripped 0
for {set clock ${-first}} {$clock < $burst_end} {incr clock} {
    if {abs($y($clock) - $u($clock)) > ${-bound}} {set tripped 1}
}
puts "overload_clocks = $overload_clocks"
if {!$tripped} {puts "overload_recovery: the burst never moved the output beyond the bound"}
if {$recovered < 0 || $recovered > $last - 16} {
    puts "overload_recovery: the loop does not hold its bound over the last 16 clocks"
    puts "recovery_clocks = 1000"
} else {
    puts "recovery_clocks = [expr {$recovered - $burst_end}]"
}
