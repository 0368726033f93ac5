# Converter code check

proc usage {} {
    puts stderr "usage: converter_codes.tcl ?-file CODES? ?-input FRACTION|none? ?-vdd VOLTS? ?-first CLOCK? ?-clocks N? ?-reference VOLTS? ?-out CLOCKS?"
    exit 2
}

proc fail {message} {
    puts stderr "converter_codes: $message"
    exit 1
}

# Read the arguments, defaulting to the run's corner settings
set options [dict create -input 0.25 -first 2 -clocks 128 -reference 0.8 -out ""]
if {[info exists ::env(SIGNOFF_DIR)]} {
    dict set options -file [file join $::env(SIGNOFF_DIR) codes.txt]
}
if {[info exists ::env(SIGNOFF_VDD)]} {
    dict set options -vdd $::env(SIGNOFF_VDD)
}
if {[llength $argv] % 2} usage
foreach {key value} $argv {
    if {$key ni {-file -input -vdd -first -clocks -reference -out}} usage
    dict set options $key $value
}
foreach key {-file -vdd} {
    if {![dict exists $options $key]} {fail "no $key given and no signoff environment"}
}
dict with options {}
set threshold [expr {${-vdd} / 2.0}]
set reference ${-reference}

# Load the wrdata table, refusing anything that is not a full numeric grid
if {![file readable ${-file}]} {fail "cannot read ${-file}"}
set stream [open ${-file} r]
set header [gets $stream]
set names [lrange [regexp -all -inline {\S+} $header] 1 end]
set wanted {coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 v1 v2 u p1e p2e}
for {set unit 0} {$unit < 15} {incr unit} {lappend wanted unit$unit}
foreach name $wanted {
    set column($name) [lsearch -exact $names $name]
    if {$column($name) < 0} {fail "column $name missing from ${-file}"}
}
set times {}
set rows {}
set line_number 1
while {[gets $stream line] >= 0} {
    incr line_number
    if {[string trim $line] eq ""} continue
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != [llength $names] + 1} {fail "line $line_number of ${-file} has [llength $fields] fields"}
    foreach field $fields {
        if {![string is double -strict $field]} {fail "line $line_number of ${-file} holds '$field'"}
    }
    lappend times [lindex $fields 0]
    lappend rows [lrange $fields 1 end]
}
close $stream
puts "converter_codes: read [llength $rows] points from ${-file}"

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

# Look up the last point at or before a time
set cursor 0
proc sample {time} {
    global times rows cursor
    set count [llength $times]
    if {$count == 0 || $time < [lindex $times 0] || $time > [lindex $times end]} {
        fail "no data at [format %.4g $time] s"
    }
    if {[lindex $times $cursor] > $time} {set cursor 0}
    while {$cursor + 1 < $count && [lindex $times [expr {$cursor + 1}]] <= $time} {incr cursor}
    return [lindex $rows $cursor]
}

proc bit {row name} {
    global column threshold
    expr {[lindex $row $column($name)] > $threshold}
}

proc value {row name} {
    global column
    lindex $row $column($name)
}

# Count a thermometer code, or return -1 for a bubble
proc thermometer {row prefix width} {
    set count 0
    set seen_low 0
    for {set k 0} {$k < $width} {incr k} {
        if {[bit $row $prefix$k]} {
            if {$seen_low} {return -1}
            incr count
        } else {
            set seen_low 1
        }
    }
    return $count
}

# Solve least squares by the normal equations; returns {} for a singular set
proc least_squares {regressors targets} {
    set size [llength [lindex $regressors 0]]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {set a($i,$j) 0.0}
    }
    foreach row $regressors target $targets {
        for {set i 0} {$i < $size} {incr i} {
            set ri [lindex $row $i]
            for {set j 0} {$j < $size} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + $ri * [lindex $row $j]}]
            }
            set a($i,$size) [expr {$a($i,$size) + $ri * $target}]
        }
    }
    # scale each column to unit diagonal so that the pivot test is relative
    for {set i 0} {$i < $size} {incr i} {
        if {$a($i,$i) <= 0} {return {}}
        set scale($i) [expr {sqrt($a($i,$i))}]
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $size} {incr j} {
            set a($i,$j) [expr {$a($i,$j) / ($scale($i) * $scale($j))}]
        }
        set a($i,$size) [expr {$a($i,$size) / $scale($i)}]
    }
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs($a($i,$k)) > abs($a($pivot,$k))} {set pivot $i}
        }
        if {abs($a($pivot,$k)) < 1e-9} {return {}}
        if {$pivot != $k} {
            for {set j 0} {$j <= $size} {incr j} {
                set swap $a($k,$j)
                set a($k,$j) $a($pivot,$j)
                set a($pivot,$j) $swap
            }
        }
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {$a($i,$k) / $a($k,$k)}]
            for {set j $k} {$j <= $size} {incr j} {
                set a($i,$j) [expr {$a($i,$j) - $factor * $a($k,$j)}]
            }
        }
    }
    set solution {}
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum $a($i,$size)
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - $a($i,$j) * $x($j)}]
        }
        set x($i) [expr {$sum / $a($i,$i)}]
    }
    for {set i 0} {$i < $size} {incr i} {lappend solution [expr {$x($i) / $scale($i)}]}
    return $solution
}

# Take the end of P2 of every clock from P2E falling, and the input as P1E
# falls. The first fall ends the half clock before clock 0, so clock n ends at
# fall n + 1; edges from the start-up of the clock generator are dropped.
set falls [falling_edges p2e]
set p1_ends [falling_edges p1e]
if {[llength $falls] < 3} {fail "P2E falls [llength $falls] times"}
set spacings {}
for {set k 1} {$k < [llength $falls]} {incr k} {
    lappend spacings [expr {[lindex $falls $k] - [lindex $falls [expr {$k - 1}]]}]
}
set period [lindex [lsort -real $spacings] [expr {[llength $spacings] / 2}]]
set p2_ends {}
foreach edge $falls {
    if {$edge < 0.3 * $period} continue
    if {[llength $p2_ends] && $edge - [lindex $p2_ends end] < 0.5 * $period} continue
    lappend p2_ends $edge
}
set p2_ends [lrange $p2_ends 1 end]
set first ${-first}
set last [expr {$first + ${-clocks} - 1}]
if {[llength $p2_ends] < $last + 2} {
    fail "the run holds [llength $p2_ends] clocks, [expr {$last + 2}] are needed"
}

# Read every clock: units and integrators at the end of P2, pins one clock on
set sum 0
set unit_errors 0
set fine_ends 0
set v1_peak 0.0
set v2_peak 0.0
for {set clock $first} {$clock <= $last + 1} {incr clock} {
    set end [lindex $p2_ends $clock]
    set plates [sample [expr {$end - 50e-12}]]
    set high 0
    set selected($clock) {}
    for {set unit 0} {$unit < 15} {incr unit} {
        if {[bit $plates unit$unit]} {
            incr high
            lappend selected($clock) $unit
        }
    }
    set units($clock) [expr {(2.0 * $high - 15) / 16}]
    set v1($clock) [value $plates v1]
    set v2($clock) [value $plates v2]

    # input as sampled at the end of the P1 before this P2
    set start [expr {$end - 0.75 * ($end - [lindex $p2_ends [expr {$clock - 1}]])}]
    set input_edge {}
    foreach edge $p1_ends {
        if {$edge > $start && $edge < $end} {set input_edge $edge}
    }
    if {$input_edge eq ""} {fail "no P1 before the end of clock $clock"}
    set u($clock) [expr {[value [sample [expr {$input_edge - 50e-12}]] u] / $reference}]
    if {$clock > $last} break

    # pins hold this clock's code through the P2 of the next clock
    set next [lindex $p2_ends [expr {$clock + 1}]]
    set pins [sample [expr {$next - 0.25 * ($next - $end)}]]
    set coarse [thermometer $pins coarse 6]
    set fine [thermometer $pins fine 3]
    if {$coarse < 0 || $fine < 0} {
        incr unit_errors
        if {$unit_errors <= 5} {puts "converter_codes: clock $clock has a bubble in its pin code"}
        set code 0
    } else {
        set code [expr {4 * $coarse + 2 * $fine - 15}]
        if {$fine == 0 || $fine == 3} {incr fine_ends}
        if {2 * $high != $code + 15} {
            incr unit_errors
            if {$unit_errors <= 5} {
                puts "converter_codes: clock $clock has $high units at VREFP, its code $code asks for [expr {($code + 15) / 2}]"
            }
        }
    }
    incr sum $code
    set pin_code($clock) $code
    foreach name {v1 v2} {
        set magnitude [expr {abs([set ${name}($clock)])}]
        if {$magnitude > [set ${name}_peak]} {set ${name}_peak $magnitude}
    }
}

# Rotation: the units at VREFP are the run, modulo 15, that starts where the previous
# clock's run ended. The first clock with a partial run fixes the pointer.
proc run_of {start count} {
    set units {}
    for {set k 0} {$k < $count} {incr k} {lappend units [expr {($start + $k) % 15}]}
    return [lsort -integer $units]
}
proc run_start {units} {
    set count [llength $units]
    for {set start 0} {$start < 15} {incr start} {
        if {[run_of $start $count] eq $units} {return $start}
    }
    return -1
}
set rotation_errors 0
set pointer -1
for {set clock $first} {$clock <= $last + 1} {incr clock} {
    set chosen $selected($clock)
    set count [llength $chosen]
    if {$pointer < 0} {
        if {$count == 0 || $count == 15} continue
        set pointer [run_start $chosen]
        if {$pointer < 0} {
            incr rotation_errors
            if {$rotation_errors <= 5} {puts "converter_codes: clock $clock selects units {$chosen}, not a run"}
            continue
        }
    } elseif {[run_of $pointer $count] ne $chosen} {
        incr rotation_errors
        if {$rotation_errors <= 5} {
            puts "converter_codes: clock $clock selects units {$chosen}, the rotation asks for {[run_of $pointer $count]}"
        }
        set pointer [run_start $chosen]
        if {$pointer < 0} continue
    }
    set pointer [expr {($pointer + $count) % 15}]
}
if {$pointer < 0} {
    puts "converter_codes: no clock selects a partial run, so the rotation cannot be checked"
    set rotation_errors 1000
}

# Quantizer error: the code applied one clock later against V2 in units of the reference half
set e2_max 0.0
set e2_clock $first
for {set clock $first} {$clock <= $last} {incr clock} {
    set w [expr {$v2($clock) / ($reference / 2)}]
    set error [expr {16 * abs($units([expr {$clock + 1}]) - $w)}]
    if {$error > $e2_max} {
        set e2_max $error
        set e2_clock $clock
    }
}
puts "converter_codes: largest quantizer error at clock $e2_clock"

# First integrator: each step is 2 x reference x (U - Y), fitted with an offset
set regressors {}
set targets {}
for {set clock [expr {$first + 1}]} {$clock <= $last} {incr clock} {
    lappend regressors [list [expr {$u($clock) - $units($clock)}] 1.0]
    lappend targets [expr {$v1($clock) - $v1([expr {$clock - 1}])}]
}
set fit [least_squares $regressors $targets]
if {$fit eq {}} {
    puts "converter_codes: the first integrator's steps do not determine a fit"
    set step1_error 1000.0
} else {
    set step1 [lindex $fit 0]
    set step1_error [expr {100.0 * abs($step1 / (2 * $reference) - 1)}]
    puts "converter_codes: first integrator step [format %.4f $step1] V (plan [format %.4f [expr {2 * $reference}]])"
}

# Second integrator: V2 = U/2 + V1/4 + running sum of V1/4. The fit takes the
# clock-to-clock differences, dV2[n] = dV1[n]/4 + V1[n]/4 + dU[n]/2, so that a
# slow drift of V2 lands in the constant and not in the integrating term, and
# it carries the previous dV2 so that incomplete settling stays out of both.
set spread 0.0
for {set clock [expr {$first + 1}]} {$clock <= $last} {incr clock} {
    set step [expr {$u($clock) - $u([expr {$clock - 1}])}]
    if {$clock == $first + 1} {set step_first $step}
    set spread [expr {max($spread, abs($step - $step_first))}]
}
set use_input [expr {$spread * $reference > 1e-3}]
set regressors {}
set targets {}
for {set clock [expr {$first + 2}]} {$clock <= $last} {incr clock} {
    set before [expr {$clock - 1}]
    set earlier [expr {$clock - 2}]
    set row [list [expr {$v1($clock) - $v1($before)}] $v1($clock) \
        [expr {$v2($before) - $v2($earlier)}] 1.0]
    if {$use_input} {lappend row [expr {($u($clock) - $u($before)) * $reference}]}
    lappend regressors $row
    lappend targets [expr {$v2($clock) - $v2($before)}]
}
set fit [least_squares $regressors $targets]
if {$fit eq {}} {
    puts "converter_codes: the second integrator's samples do not determine a fit"
    set step2_error 1000.0
    set settle 1000.0
} else {
    lassign $fit direct integrating previous
    set held [expr {1 - $previous}]
    set step2_error [expr {100.0 * max(abs($direct / $held / 0.25 - 1), abs($integrating / $held / 0.25 - 1))}]
    set settle [expr {100.0 * abs($previous)}]
    puts "converter_codes: second integrator [format %.4f [expr {$direct / $held}]] V1 + [format %.4f [expr {$integrating / $held}]] sum of V1 (plan 0.25 and 0.25), previous step [format %.4f $previous]"
}

# Write each clock's code in sixteenths for the model comparison
if {${-out} ne ""} {
    set stream [open ${-out} w]
    puts $stream "# clock code16 v2"
    for {set clock $first} {$clock <= $last} {incr clock} {
        puts $stream "$clock $pin_code($clock) $v2($clock)"
    }
    close $stream
}

# Report the figures, with the average against a DC input in percent of the full-scale peak
set mean [expr {double($sum) / ${-clocks} / 16.0}]
puts "y_mean = [format %.6f $mean]"
if {${-input} ne "none"} {
    puts "error_pct = [format %.4f [expr {abs($mean - ${-input}) * 100.0}]]"
}
puts "unit_count_errors = $unit_errors"
puts "rotation_errors = $rotation_errors"
puts "e2_max_lsb = [format %.4f $e2_max]"
puts "fine_end_clocks = $fine_ends"
puts "integrator1_step_error_pct = [format %.4f $step1_error]"
puts "integrator2_step_error_pct = [format %.4f $step2_error]"
puts "v2_settle_pct = [format %.4f $settle]"
puts "v1_peak_v = [format %.4f $v1_peak]"
puts "v2_peak_v = [format %.4f $v2_peak]"
