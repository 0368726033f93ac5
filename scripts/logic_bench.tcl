# ovadsm logic bench and reset test

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists ::env(SIGNOFF_DIR)]} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic]
}
file mkdir $work
set rtl [file join $root rtl ovadsm_logic.sv]
set broken 0

# Compile and run one testbench, and return the figure it prints or a failing value
proc run_test {name figure} {
    global root work rtl broken
    set source [file join $root tests logic $name.sv]
    set image [file join $work $name.vvp]
    set log [file join $work $name.log]
    file delete -force $image $log

    puts "compiling $name"
    if {[catch {exec iverilog -g2012 -o $image -s $name $source $rtl >& [file join $work $name.compile.log]}]} {
        puts [exec tail -n 20 [file join $work $name.compile.log]]
        puts "error: $name does not compile"
        set broken 1
        return 1000
    }

    puts "running $name"
    if {[catch {exec vvp -n $image >& $log}]} {
        puts [exec tail -n 20 $log]
        puts "error: $name stopped"
        set broken 1
        return 1000
    }

    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {$line ne "" && ![regexp {^\w+ = } $line] && ![string match {*$finish called*} $line]} { puts $line }
    }
    if {![regexp -line "^$figure = (\\d+)$" $text -> value] || ![string match {*$finish called*} $text]} {
        puts "error: $name did not finish with a $figure line"
        set broken 1
        return 1000
    }
    return $value
}

# Run the block inside the model's loop, ideal channel, noise and mismatch off: every
# code, unit count and pointer step must agree with the model's own quantizer, and the
# detector must stay quiet at the edge of the stable range and on a -6 dBFS tone
proc run_model_case {name args} {
    global root work broken
    set image [file join $work ovadsm_model.vvp]
    if {![file exists $image]} {
        puts "compiling the model with the block"
        if {[catch {exec iverilog -g2012 -o $image [file join $root model ovadsm_model.sv] \
                        [file join $root rtl ovadsm_logic.sv] >& [file join $work model.compile.log]}]} {
            puts "error: the model does not compile"
            set broken 1
            return 1000
        }
    }
    puts "running the model: $name"
    set output [file join $work model_$name.txt]
    if {[catch {exec vvp -n $image +params=[file join $root tests cases model_params_ideal.txt] \
                    +out=$output +noise=0 +mismatch=0 +seed=1 {*}$args 2>@1} log]} {
        puts $log
        puts "error: the model stopped in case $name"
        set broken 1
        return 1000
    }
    set count 0
    foreach figure {model_code_errors model_unit_count_errors model_pointer_errors model_overload_clocks} {
        if {![regexp "$figure = (\\d+)" $log -> value]} {
            puts "error: the model printed no $figure in case $name"
            set broken 1
            return 1000
        }
        if {$value > 0} {puts "FAIL model case $name: $figure = $value"}
        incr count $value
    }
    return $count
}

set failures [run_test logic_tb failures]
incr failures [run_model_case dc_13_16 +clocks=600 +input=dc +level=0.8125]
incr failures [run_model_case dc_minus_13_16 +clocks=600 +input=dc +level=-0.8125]
incr failures [run_model_case tone +clocks=600 +input=tone +amplitude_dbfs=-6]
set unknowns [run_test reset_tb reset_unknowns]
puts "failures = $failures"
puts "reset_unknowns = $unknowns"
exit $broken
