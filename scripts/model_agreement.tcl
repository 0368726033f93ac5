# Model against the transistors, on the converter bench's own input

proc fail {message} {
    puts stderr "model_agreement: $message"
    puts "agreement_pct = 1000"
    puts "model_sum_diff_lsb = 1000"
    exit 1
}

proc usage {} {
    puts stderr "usage: model_agreement.tcl -input dc:LEVEL|ramp:FROM:TO -clocks N -codes FILE ?-first CLOCK?"
    exit 2
}

# Read the arguments
set root [file dirname [file dirname [file normalize [info script]]]]
set options [dict create -first 2]
if {[llength $argv] % 2} usage
foreach {key value} $argv {
    if {$key ni {-input -clocks -codes -first}} usage
    dict set options $key $value
}
foreach key {-input -clocks -codes} {
    if {![dict exists $options $key]} usage
}
foreach key {-input -clocks -codes -first} {set [string range $key 1 end] [dict get $options $key]}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_LOWPOWER} {
    if {![info exists ::env($name)]} {fail "$name is not set; run this as the converter bench's post script"}
}
set run [file normalize $::env(SIGNOFF_DIR)]
set work [file join $run agreement]
file mkdir $work

# A deck bench's folder holds no header, so take it from the run deck: every line
# above its netlist is the corner's models, parameters and temperature
if {![file exists $::env(SIGNOFF_HEADER)]} {
    set deck [file join $run run.sp]
    if {![file readable $deck]} {fail "neither $::env(SIGNOFF_HEADER) nor $deck exists"}
    set stream [open $deck]
    set lines [split [read $stream] \n]
    close $stream
    set end [lsearch -exact $lines ".include cells.spice"]
    if {$end < 1} {fail "$deck has no .include cells.spice line"}
    set stream [open $::env(SIGNOFF_HEADER) w]
    puts $stream [join [lrange $lines 0 [expr {$end - 1}]] \n]
    close $stream
}

# Measure the blocks at this corner. The coarse threshold search (4 to 6 minutes)
# and .noise are left to the model bench: noise and mismatch are off here, as
# they are in the transistor run, and the coarse thresholds take their nominal
# values from the ideal channel's file.
set measured [file join $work measured.txt]
puts "model_agreement: characterising the blocks"
if {[catch {exec tclsh [file join $root scripts characterise.tcl] -out $measured \
                -parts capacitors,integrator1,integrator2,residue,fine >@ stdout 2>@ stderr}]} {
    fail "the block runs failed"
}
proc read_parameters {path} {
    set values [dict create]
    set stream [open $path]
    while {[gets $stream line] >= 0} {
        set fields [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {[llength $fields] == 2} {dict set values {*}$fields}
    }
    close $stream
    return $values
}
set values [read_parameters $measured]
set nominal [read_parameters [file join $root tests cases model_params_ideal.txt]]
set stream [open [file join $work params.txt] w]
puts $stream "# Measured at $::env(SIGNOFF_CORNER); names marked nominal were not measured in this run"
dict for {name value} $nominal {
    if {[dict exists $values $name]} {
        puts $stream "$name [dict get $values $name]"
    } else {
        puts $stream "$name $value  # nominal"
    }
}
close $stream

# Run the model on the same input with noise and mismatch off
set image [file join $work ovadsm_model.vvp]
if {[catch {exec iverilog -g2012 -o $image [file join $root model ovadsm_model.sv] \
                [file join $root rtl ovadsm_logic.sv] 2>@1} message]} {
    fail "iverilog failed: $message"
}
set total [expr {$first + $clocks + 2}]
set plusargs [list +params=[file join $work params.txt] +out=[file join $work model.txt] \
                  +clocks=$total +seed=1 +noise=0 +mismatch=0]
set parts [split $input :]
switch -- [lindex $parts 0] {
    dc {lappend plusargs +input=dc +level=[lindex $parts 1]}
    ramp {
        # the bench ramps from the release of the reset, half a clock after the
        # model's clock 2 starts, to the end of its last clock
        lappend plusargs +input=ramp +ramp_from=[lindex $parts 1] +ramp_to=[lindex $parts 2] \
            +ramp_start=$first +ramp_stop=[expr {$first + $clocks}]
    }
    default usage
}
puts "model_agreement: running the model for $total clocks"
if {[catch {exec vvp -n $image {*}$plusargs 2>@1} log]} {fail "the model failed: $log"}
if {![regexp {model_e2_max_lsb = (\S+)} $log -> e2]} {fail "the model printed no e2 figure"}

# Load both outputs
proc codes {path column} {
    set result [dict create]
    set stream [open $path]
    while {[gets $stream line] >= 0} {
        if {[string match "#*" $line] || [string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        set clock [lindex $fields 0]
        set code [lindex $fields $column]
        if {![string is integer -strict $clock] || ![string is integer -strict $code]} {
            close $stream
            fail "$path holds '$line'"
        }
        dict set result $clock $code
    }
    close $stream
    return $result
}
if {![file readable $codes]} {fail "cannot read $codes"}
set transistor [codes $codes 1]
set model [codes [file join $work model.txt] 6]

# Compare the averages over the bench's clocks
set sum_t 0
set sum_m 0
for {set clock $first} {$clock < $first + $clocks} {incr clock} {
    foreach name {transistor model} {
        if {![dict exists [set $name] $clock]} {fail "the $name run has no clock $clock"}
    }
    incr sum_t [dict get $transistor $clock]
    incr sum_m [dict get $model $clock]
}
set mean_t [expr {$sum_t / 16.0 / $clocks}]
set mean_m [expr {$sum_m / 16.0 / $clocks}]
puts "model_agreement: mean of Y [format %.5f $mean_t] on transistors, [format %.5f $mean_m] in the model"
puts "agreement_pct = [format %.4f [expr {100.0 * abs($mean_t - $mean_m)}]]"

# Running sums of both outputs, in sixteenths. Their difference is the difference of
# the two first integrators' states, so it stays within a few for two working loops.
set running 0
set largest 0
for {set clock $first} {$clock < $first + $clocks} {incr clock} {
    incr running [expr {[dict get $model $clock] - [dict get $transistor $clock]}]
    set largest [expr {max($largest, abs($running))}]
}
puts "model_sum_diff_lsb = $largest"
puts "model_e2_max_lsb = $e2"
