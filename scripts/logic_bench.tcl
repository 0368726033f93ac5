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

set failures [run_test logic_tb failures]
set unknowns [run_test reset_tb reset_unknowns]
puts "failures = $failures"
puts "reset_unknowns = $unknowns"
exit $broken
