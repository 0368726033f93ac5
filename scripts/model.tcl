# Model bench: block runs at the corner, then the model over its seeds

set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)]} {
        puts stderr "model: $name is not set; run this through signoff"
        puts "sndr_db = -1000"
        exit 1
    }
}
set work [file normalize $::env(SIGNOFF_DIR)]
set parameters [file join $work model_params.txt]

# Measure the parameters from the transistors at this corner
puts "model: characterising the blocks at $::env(SIGNOFF_CORNER)"
if {[catch {exec tclsh [file join $root scripts characterise.tcl] -out $parameters >@ stdout 2>@ stderr}]} {
    puts stderr "model: the block runs failed"
    puts "sndr_db = -1000"
    exit 1
}

# Run the model with those parameters and print the worst seed
puts "model: running the model with $parameters"
if {[catch {exec tclsh [file join $root scripts run_model.tcl] $parameters [file join $work model] \
                >@ stdout 2>@ stderr}]} {
    puts stderr "model: the model runs failed"
    exit 1
}
