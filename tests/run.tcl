# Project tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts converter_codes.tcl]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] ovadsm-tests-[pid]]
file mkdir $scratch
set passed 0
set failed 0
set misses {}
set period 62.5e-9
set vdd 1.8
set vcm 0.9
set reference 0.8

# Quantize V2 as the two-step quantizer does: coarse count, fine count, code
proc quantize {v2} {
    global reference
    set w [expr {$v2 / ($reference / 2)}]
    set coarse [expr {int(round(4 * $w)) + 3}]
    set coarse [expr {max(0, min(6, $coarse))}]
    set residue [expr {4 * ($w - ($coarse - 3) / 4.0)}]
    set fine [expr {$residue < -0.5 ? 0 : $residue < 0 ? 1 : $residue < 0.5 ? 2 : 3}]
    return [list $coarse $fine [expr {4 * $coarse + 2 * $fine - 15}]]
}

# Run the loop equations for a list of inputs (fractions of full scale).
# Options change one thing at a time: step1 and direct scale the first
# integrator's step and the direct path, settle leaves V2 that fraction of
# its last step short, and kick adds volts to the V2 that the quantizer sees
# at one clock, as a comparator kicking its own input would.
proc loop {inputs args} {
    global reference
    set options [dict merge {step1 1.0 direct 1.0 settle 0.0 kick {}} $args]
    set v1 0.0
    set running 0.0
    set v2 0.0
    set clocks {}
    foreach u $inputs {
        set seen $v2
        set kick [dict get $options kick]
        if {[llength $kick] && [llength $clocks] == [lindex $kick 0]} {
            set seen [expr {$v2 + [lindex $kick 1]}]
        }
        lassign [quantize $seen] coarse fine code
        set y [expr {$code / 16.0}]
        set v1 [expr {$v1 + [dict get $options step1] * 2 * $reference * ($u - $y)}]
        set running [expr {$running + $v1}]
        set target [expr {$reference / 2 * $u + [dict get $options direct] * 0.25 * $v1 + 0.25 * $running}]
        set settle [dict get $options settle]
        set v2 [expr {(1 - $settle) * $target + $settle * $v2}]
        lappend clocks [list $u $coarse $fine $code $v1 $v2]
    }
    return $clocks
}

# Write a wrdata table as the converter bench does. Clock n has P1 from CLK
# rising at (n + 1/2) periods and P2 from the next half period. The units carry
# the input in P1 and the code of the clock in P2, and the pins show that code
# from the P1 edge that follows it. Options: pins maps a clock to a pin row.
proc write_codes {path clocks args} {
    global period vdd vcm reference
    set options [dict merge {pins {} columns {} rotation 15} $args]
    set names {coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 v1 v2 u p1e p2e}
    for {set unit 0} {$unit < 15} {incr unit} {lappend names unit$unit}
    if {[llength [dict get $options columns]]} {set names [dict get $options columns]}
    set stream [open $path w]
    puts $stream "time [join $names { }]"
    set count [llength $clocks]

    # start each clock's run where the last one ended, modulo the rotation option
    # (15 for the rotation, 16 for a pointer that wraps late, 0 for a fixed map)
    set wrap [dict get $options rotation]
    set starts {}
    set pointer 0
    foreach record $clocks {
        lappend starts $pointer
        if {$wrap > 0} {set pointer [expr {($pointer + ([lindex $record 3] + 15) / 2) % $wrap}]}
    }
    set step 0.5e-9
    set stop [expr {$period / 2 + ($count + 2) * $period}]
    for {set time 0.0} {$time < $stop} {set time [expr {$time + $step}]} {
        set clock [expr {int(floor(($time - $period / 2) / $period))}]
        set phase [expr {$time - $period / 2 - $clock * $period}]
        set in_p1 [expr {$clock >= 0 && $phase >= 1e-9 && $phase < $period / 2 - 0.5e-9}]
        set p1e [expr {$clock >= 0 && $phase >= 1e-9 && $phase < $period / 2 - 1e-9}]
        set p2e [expr {$phase >= $period / 2 + 1e-9 || $phase < 0.5e-9}]

        # the clock whose P2 is under way, or last ended
        set driven [expr {$phase >= $period / 2 ? $clock : $clock - 1}]
        set record [lindex $clocks [expr {max(0, min($count - 1, $driven))}]]
        lassign $record u coarse fine code v1 v2
        set settled [expr {$driven >= 0 && $driven < $count && !($phase >= $period / 2 && $phase < $period / 2 + 2e-9)}]

        # pins from 3 ns after the rising edge that ends the clock
        set shown [expr {$phase >= 3e-9 ? $clock - 1 : $clock - 2}]
        set pin_code [expr {$shown >= 0 && $shown < $count ? [lindex $clocks $shown 3] : -15}]
        set pin_coarse [expr {$shown >= 0 && $shown < $count ? [lindex $clocks $shown 1] : 0}]
        set pin_fine [expr {$shown >= 0 && $shown < $count ? [lindex $clocks $shown 2] : 0}]
        set bits {}
        for {set k 0} {$k < 6} {incr k} {lappend bits [expr {$k < $pin_coarse}]}
        for {set k 0} {$k < 3} {incr k} {lappend bits [expr {$k < $pin_fine}]}
        if {[dict exists $options pins $shown]} {set bits [dict get $options pins $shown]}

        set values [dict create]
        foreach name {coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2} bit $bits {
            dict set values $name [expr {$bit ? $vdd : 0.0}]
        }
        set input_now [lindex [lindex $clocks [expr {max(0, min($count - 1, $clock))}]] 0]
        dict set values v1 [expr {$settled || $phase < $period / 2 ? $v1 : 0.9 * $v1}]
        dict set values v2 [expr {$settled || $phase < $period / 2 ? $v2 : 0.9 * $v2}]
        dict set values u [expr {$input_now * $reference}]
        dict set values p1e [expr {$p1e ? $vdd : 0.0}]
        dict set values p2e [expr {$p2e ? $vdd : 0.0}]
        set high [expr {($code + 15) / 2}]
        set start [lindex $starts [expr {max(0, min($count - 1, $driven))}]]
        for {set unit 0} {$unit < 15} {incr unit} {
            if {$in_p1 || !$settled} {
                dict set values unit$unit [expr {$vcm + $input_now * $reference / 2}]
            } else {
                set offset [expr {($unit - $start + 15) % 15}]
                dict set values unit$unit [expr {$offset < $high ? 1.3 : 0.5}]
            }
        }
        set row [list [format %.6e $time]]
        foreach name $names {lappend row [dict get $values $name]}
        puts $stream [join $row " "]
    }
    close $stream
}

# Run the script and return its exit code and its figures
proc run_codes {path args} {
    global script vdd
    set status [catch {exec tclsh $script -file $path -vdd $vdd {*}$args 2>@1} output]
    set figures [dict create]
    foreach {all name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {dict set figures $name $value}
    return [list $status $figures $output]
}

proc figure {figures name} {
    if {[dict exists $figures $name]} {return [dict get $figures $name]}
    return nan
}

proc check {name condition detail} {
    global passed failed misses
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "ok      $name"
    } else {
        incr failed
        lappend misses $name
        puts "FAILED  $name: $detail"
    }
}

proc repeat {value count} {
    set list {}
    for {set k 0} {$k < $count} {incr k} {lappend list $value}
    return $list
}

# Known answer: the ideal loop at a quarter of full scale
puts "running the ideal loop at a DC input of 0.25"
set ideal [loop [repeat 0.25 132]]
set path [file join $scratch ideal.txt]
write_codes $path $ideal
lassign [run_codes $path] status figures output
check "ideal loop averages 0.25" {$status == 0 && abs([figure $figures y_mean] - 0.25) < 0.01} $output
check "ideal loop has no unit count error" {$status == 0 && [figure $figures unit_count_errors] == 0} $output
check "ideal loop rotates its units without error" {$status == 0 && [figure $figures rotation_errors] == 0} $output
check "ideal loop keeps the quantizer error within one step" {$status == 0 && [figure $figures e2_max_lsb] <= 1.0001} $output
check "ideal loop fits both integrators to the plan" {$status == 0 && [figure $figures integrator1_step_error_pct] < 0.01 && [figure $figures integrator2_step_error_pct] < 0.01} $output
check "ideal loop settles" {$status == 0 && [figure $figures v2_settle_pct] < 0.01} $output
set ends 0
foreach record [lrange $ideal 2 129] {if {[lindex $record 2] in {0 3}} {incr ends}}
check "fine end codes are counted" {$status == 0 && [figure $figures fine_end_clocks] == $ends} "expected $ends: $output"

# Rotation faults: a fixed unit map and a pointer that wraps at 16
puts "running the ideal loop with a fixed unit map and with a pointer that wraps at 16"
set path [file join $scratch fixed.txt]
write_codes $path $ideal rotation 0
lassign [run_codes $path] status figures output
check "a fixed unit map is a rotation error" {$status == 0 && [figure $figures rotation_errors] > 100 && [figure $figures unit_count_errors] == 0} $output
set path [file join $scratch wrap16.txt]
write_codes $path $ideal rotation 16
lassign [run_codes $path] status figures output
check "a pointer that wraps at 16 is a rotation error" {$status == 0 && [figure $figures rotation_errors] > 0} $output

# Known answer: a ramp across every threshold
puts "running the ideal loop on a ramp"
set ramp {}
for {set k 0} {$k < 52} {incr k} {lappend ramp [expr {-0.7 + 1.4 * $k / 51.0}]}
set ramp_clocks [loop $ramp]
set path [file join $scratch ramp.txt]
write_codes $path $ramp_clocks
lassign [run_codes $path -input none -clocks 48] status figures output
check "ramp fits both integrators with the input as a regressor" {$status == 0 && [figure $figures integrator1_step_error_pct] < 0.01 && [figure $figures integrator2_step_error_pct] < 0.01} $output
check "ramp prints no DC error" {$status == 0 && ![dict exists $figures error_pct]} $output

# Sign and scale: negative codes read against a positive input
set path [file join $scratch negative.txt]
write_codes $path [loop [repeat -0.25 132]]
lassign [run_codes $path] status figures output
check "negative codes against a positive input are 50 % off" {$status == 0 && abs([figure $figures error_pct] - 50.0) < 1} $output
lassign [run_codes $path -input -0.25] status figures output
check "negative codes against a negative input" {$status == 0 && [figure $figures error_pct] < 1} $output

# A first integrator with twice the step, and a second with twice the direct path
set path [file join $scratch double_step.txt]
write_codes $path [loop $ramp step1 2.0]
lassign [run_codes $path -input none -clocks 48] status figures output
check "a doubled first-integrator step reads 100 %" {$status == 0 && abs([figure $figures integrator1_step_error_pct] - 100.0) < 0.5} $output
set path [file join $scratch double_direct.txt]
write_codes $path [loop $ramp direct 2.0]
lassign [run_codes $path -input none -clocks 48] status figures output
check "a doubled direct path reads 100 %" {$status == 0 && abs([figure $figures integrator2_step_error_pct] - 100.0) < 0.5} $output
set path [file join $scratch half_direct.txt]
write_codes $path [loop $ramp direct 0.5]
lassign [run_codes $path -input none -clocks 48] status figures output
check "a halved direct path reads 50 %" {$status == 0 && abs([figure $figures integrator2_step_error_pct] - 50.0) < 0.5} $output

# Incomplete settling shows as its own figure, not as a step error
set path [file join $scratch settle.txt]
write_codes $path [loop $ramp settle 0.05]
lassign [run_codes $path -input none -clocks 48] status figures output
check "V2 left 5 % short reads 5 % settling" {$status == 0 && abs([figure $figures v2_settle_pct] - 5.0) < 0.1} $output
check "V2 left 5 % short keeps its step coefficients" {$status == 0 && [figure $figures integrator2_step_error_pct] < 0.5} $output

# A quantizer that sees V2 0.1 V high at one clock is 4 steps off, give or take one
set kicked [loop [repeat 0.25 132] kick {60 0.1}]
set path [file join $scratch kick.txt]
write_codes $path $kicked
lassign [run_codes $path] status figures output
set expected [expr {16 * abs([lindex $kicked 60 3] / 16.0 - [lindex $kicked 59 5] / ($reference / 2))}]
check "a quantizer that sees V2 0.1 V high reads its error" {$status == 0 && $expected >= 3 && abs([figure $figures e2_max_lsb] - $expected) < 1e-3} "expected $expected: $output"

# Pins: a bubble in the coarse code, and a reversed coarse bus
set path [file join $scratch bubble.txt]
write_codes $path $ideal pins [dict create 40 {1 1 0 1 0 0 1 0 0}]
lassign [run_codes $path] status figures output
check "a bubble in the coarse code is one error" {$status == 0 && [figure $figures unit_count_errors] == 1} $output
set reversed [dict create]
set inside 0
for {set clock 0} {$clock < 132} {incr clock} {
    lassign [lindex $ideal $clock] u coarse fine
    set bits {}
    for {set k 5} {$k >= 0} {incr k -1} {lappend bits [expr {$k < $coarse}]}
    for {set k 0} {$k < 3} {incr k} {lappend bits [expr {$k < $fine}]}
    dict set reversed $clock $bits
    if {$clock >= 2 && $clock <= 129 && $coarse > 0 && $coarse < 6} {incr inside}
}
write_codes $path $ideal pins $reversed
lassign [run_codes $path] status figures output
check "a reversed coarse bus fails every clock inside the range" {$status == 0 && [figure $figures unit_count_errors] == $inside} "expected $inside: $output"

# Units read in P1 would show the input: the script reads them at the end of P2
set path [file join $scratch high_input.txt]
write_codes $path [loop [repeat 0.6 132]]
lassign [run_codes $path -input 0.6] status figures output
check "units that carry the input in P1 give no count error" {$status == 0 && [figure $figures unit_count_errors] == 0} $output

# Bad input must fail: missing file, garbled number, missing column, short run
lassign [run_codes [file join $scratch absent.txt]] status figures output
check "missing file fails" {$status != 0 && ![dict exists $figures error_pct]} $output
lassign [run_codes [file join $root tests cases codes_garbled.txt]] status figures output
check "garbled file fails" {$status != 0 && ![dict exists $figures error_pct]} $output
lassign [run_codes [file join $root tests cases codes_no_fine2.txt]] status figures output
check "missing column fails" {$status != 0 && ![dict exists $figures error_pct]} $output
set path [file join $scratch no_p2e.txt]
set columns {coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 v1 v2 u p1e}
for {set unit 0} {$unit < 15} {incr unit} {lappend columns unit$unit}
write_codes $path $ideal columns $columns
lassign [run_codes $path] status figures output
check "a table without P2E fails" {$status != 0 && ![dict exists $figures error_pct]} $output
set path [file join $scratch short.txt]
write_codes $path [lrange $ideal 0 39]
lassign [run_codes $path] status figures output
check "run shorter than 128 clocks fails" {$status != 0 && ![dict exists $figures error_pct]} $output

file delete -force $scratch
puts "$passed passed, $failed failed"
if {$failed} {puts "missed: [join $misses {; }]"}
exit [expr {$failed > 0}]
