# Model parameters from block runs

set root [file dirname [file dirname [file normalize [info script]]]]
set parts_all {capacitors integrator1 integrator2 residue coarse fine noise}

proc fail {message} {
    puts "characterise: $message"
    exit 1
}

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

# options
set out ""
set parts $parts_all
foreach {option value} $argv {
    switch -- $option {
        -out { set out $value }
        -parts {
            set parts [split $value ,]
            foreach part $parts {
                if {$part ni $parts_all} {
                    fail "unknown part $part (parts: [join $parts_all ,])"
                }
            }
        }
        default { fail "unknown option $option (options: -out FILE, -parts [join $parts_all ,])" }
    }
}
if {[llength $argv] % 2} {
    fail "option [lindex $argv end] has no value"
}

# corner
set dir [need SIGNOFF_DIR]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set corner [need SIGNOFF_CORNER]
set temp [need SIGNOFF_TEMP]
set lowpower [need SIGNOFF_LOWPOWER]
need SIGNOFF_VDD
set vref [expr {[need SIGNOFF_VREFP] - [need SIGNOFF_VREFN]}]
if {$out eq ""} {
    set out [file join $dir model_params.txt]
}
foreach path [list $header $netlist] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
if {$lowpower ni {0 1 0.0 1.0}} {
    fail "SIGNOFF_LOWPOWER is $lowpower, not 0 or 1"
}
set lowpower [expr {int($lowpower)}]
set period [expr {62.5e-9 * (1 + 3 * $lowpower)}]
foreach tool {ngspice stdbuf} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the path"
    }
}

set values [dict create corner $corner lowpower $lowpower temp_c $temp period_s $period vref_v $vref]

# ngspice start-up file of the run folder
set init [open [file join $dir .spiceinit] w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
close $init
set ::env(SPICE_USERINIT_DIR) $dir

# Lines of a log that void a run, as signoff reads them
set error_pattern {^\s*((Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|Too (few|many) parameters for subcircuit}

# Write a run deck from a bench body: its title, the corner's header and netlist, the rest
proc deck {name body_path} {
    global dir header netlist
    set file [open $body_path]
    set lines [split [read $file] \n]
    close $file
    set deck [file join $dir $name.sp]
    set file [open $deck w]
    puts $file [lindex $lines 0]
    puts $file ".include \"$header\""
    puts $file ".include \"$netlist\""
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] ne ".end"} {
            puts $file $line
        }
    }
    puts $file ".end"
    close $file
    return $deck
}

# Run decks two at a time; each run's figures go to ::figures(NAME) and its CPU to ::cpu(NAME)
proc run_decks {names} {
    global dir
    set ::running 0
    set queue $names
    set ::done {}
    while {[llength $queue] || $::running} {
        while {[llength $queue] && $::running < 2} {
            set name [lindex $queue 0]
            set queue [lrange $queue 1 end]
            puts "running $name"
            set deck [file join $dir $name.sp]
            set pipe [open [list | /usr/bin/time -f "cpu %U %S" -o [file join $dir $name.cpu] \
                stdbuf -oL ngspice -b $deck 2>@1] r]
            fconfigure $pipe -blocking 0
            set ::logs($name) [open [file join $dir $name.log] w]
            fileevent $pipe readable [list collect $name $pipe]
            incr ::running
        }
        vwait ::running
    }
    set failed {}
    foreach name $names {
        if {![check_run $name]} {
            lappend failed $name
        }
    }
    return $failed
}

proc collect {name pipe} {
    set text [read $pipe]
    puts -nonewline $::logs($name) $text
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        set ::status($name) 0
        if {[catch {close $pipe} message options]} {
            set ::status($name) 1
            puts "$name: $message"
        }
        close $::logs($name)
        incr ::running -1
    }
}

# Read a run's log: its errors, its figures and its CPU time
proc check_run {name} {
    global dir error_pattern
    set file [open [file join $dir $name.log]]
    set text [read $file]
    close $file
    set ok [expr {$::status($name) == 0}]
    set ::figures($name) [dict create]
    foreach line [split $text \n] {
        if {[regexp $error_pattern $line]} {
            puts "$name: [string range [string trim $line] 0 199]"
            set ok 0
        }
        if {[regexp {^\s*([A-Za-z_]\w*) = (\S+)\s*$} $line -> key value]} {
            dict set ::figures($name) $key $value
        }
    }
    set ::cpu($name) 0
    if {![catch {open [file join $dir $name.cpu]} file]} {
        set text [read $file]
        close $file
        if {[regexp {cpu ([0-9.]+) ([0-9.]+)} $text -> user system]} {
            set ::cpu($name) [expr {$user + $system}]
        }
    }
    puts [format "%s: %.1f s of CPU, log %s" $name $::cpu($name) [file join $dir $name.log]]
    if {!$ok} {
        puts "$name: ngspice failed"
    }
    return $ok
}

# Take a figure from a run, which must be a finite number
proc figure {run key} {
    if {![dict exists $::figures($run) $key]} {
        error "$run printed no $key"
    }
    set value [dict get $::figures($run) $key]
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$run printed $key = $value"
    }
    return $value
}

# Read the capacitors of every block from the netlist
proc read_subckts {path} {
    set file [open $path]
    set text [read $file]
    close $file
    regsub -all {\n\+} $text { } text
    set subckts [dict create]
    set name ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set name [string tolower [lindex $words 1]]
            dict set subckts $name {}
        } elseif {$first eq ".ends"} {
            set name ""
        } elseif {$name ne "" && [string match x* $first]} {
            dict lappend subckts $name [string tolower $words]
        }
    }
    return $subckts
}

# MIM capacitance from the kit's model at the corner: area term on the drawn size widened by dw
proc mim_value {w l} {
    global mim_ca mim_dw
    set wc [expr {$w + $mim_dw * 1e6}]
    set lc [expr {$l + $mim_dw * 1e6}]
    return [expr {$mim_ca * $wc * $lc}]
}

# Sum of the MIM capacitors of a block between two nets, each net matched as a pattern
proc capacitors {block net_a net_b} {
    global subckts
    if {![dict exists $subckts $block]} {
        fail "the netlist has no block $block"
    }
    set values {}
    foreach words [dict get $subckts $block] {
        if {[lsearch -exact $words sky130_fd_pr__cap_mim_m3_1] != 3} {
            continue
        }
        lassign $words - c0 c1
        if {([regexp "^($net_a)\$" $c0] && [regexp "^($net_b)\$" $c1]) ||
            ([regexp "^($net_b)\$" $c0] && [regexp "^($net_a)\$" $c1])} {
            set w ""
            set l ""
            foreach word [lrange $words 4 end] {
                regexp {^w=([0-9.e+-]+)$} $word -> w
                regexp {^l=([0-9.e+-]+)$} $word -> l
                if {[regexp {^(m|mf|mult)=(\S+)$} $word -> key count] && $count != 1} {
                    fail "$block: capacitor [lindex $words 0] has $key=$count"
                }
            }
            if {$w eq "" || $l eq ""} {
                fail "$block: capacitor [lindex $words 0] has no size"
            }
            lappend values [mim_value $w $l]
        }
    }
    if {![llength $values]} {
        fail "$block has no MIM capacitor between $net_a and $net_b"
    }
    return $values
}

proc sum {values} {
    return [tcl::mathop::+ {*}$values]
}

proc part_capacitors {} {
    global header netlist subckts mim_ca mim_dw values
    set start [clock milliseconds]

    # corner parameters of the MIM model, named in the header
    set file [open $header]
    set text [read $file]
    close $file
    if {![regexp {\.param corner_factor=([0-9.e+-]+)} $text -> factor]} {
        fail "the header sets no corner_factor"
    }
    if {![regexp {\.include\s+"?(\S+/parameters_cap_\w+\.spice)"?} $text -> cap_file]} {
        fail "the header includes no parameters_cap file"
    }
    set file [open $cap_file]
    set text [read $file]
    close $file
    foreach {name var} {sw_cap_mim_ca mim_ca sw_cap_mim_dw mim_dw} {
        if {![regexp "\\.param $name = \\{(\[0-9.e+-\]+)\\+corner_factor\\*(\[0-9.e+-\]+)\\}" $text -> base shift]} {
            fail "cannot read $name from $cap_file"
        }
        set $var [expr {$base + $factor * $shift}]
    }
    set models [file join [file dirname $cap_file] models_capacitors.spice]
    set file [open $models]
    set text [read $file]
    close $file
    if {![regexp {wc = \{w\+sw_cap_mim_dw\*1e6\}} $text] ||
        ![regexp {carea = \{sw_cap_mim_ca\*wc\*lc\*\(1\+mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1.0,1\)\*sw_mm_cmim/sqrt\(wc\*lc\*mult\)\)\}} $text]} {
        fail "the MIM model in $models is not the one this script reads"
    }
    set file [open [file join [file dirname $cap_file] models_global.spice]]
    set text [read $file]
    close $file
    if {![regexp {sw_mm_cmim = ([0-9.e+-]+)} $text -> mm_cmim]} {
        fail "cannot read sw_mm_cmim from models_global.spice"
    }
    puts [format "MIM model from %s: %.4g F/um2, widened by %.4g um" [file tail $cap_file] $mim_ca [expr {$mim_dw * 1e6}]]

    # first integrator (the extracted netlist): input units and feedback units
    set subckts [read_subckts $netlist]
    set units_p [capacitors integrator1 topp {bp[0-9]+}]
    set units_n [capacitors integrator1 topn {bn[0-9]+}]
    if {[llength $units_p] != 16 || [llength $units_n] != 16} {
        fail "integrator1 has [llength $units_p] and [llength $units_n] input units, not 16 a side"
    }
    set units [concat $units_p $units_n]
    dict set values cu_f [expr {[sum $units] / [llength $units]}]
    dict set values ci1_f [expr {([sum [capacitors integrator1 sump fbp]] + [sum [capacitors integrator1 sumn fbn]]) / 2}]

    # second integrator: U and V1 paths cross to the other summing node
    dict set values cin2_f [expr {([sum [capacitors integrator2 sumn uap]] + [sum [capacitors integrator2 sump uan]]) / 2}]
    dict set values c2_f [expr {([sum [capacitors integrator2 c2tp c2bp]] + [sum [capacitors integrator2 c2tn c2bn]]) / 2}]
    dict set values c3_f [expr {([sum [capacitors integrator2 sumn v1p]] + [sum [capacitors integrator2 sump v1n]]) / 2}]
    dict set values ci2_f [expr {([sum [capacitors integrator2 sump fbp]] + [sum [capacitors integrator2 sumn fbn]]) / 2}]

    # residue amplifier: Cf flips onto the output, Cs takes the DAC levels
    dict set values cs_f [expr {([sum [capacitors residue_amplifier sump {bot[0-9]p}]] + [sum [capacitors residue_amplifier sumn {bot[0-9]n}]]) / 2}]
    dict set values cf_f [expr {([sum [capacitors residue_amplifier sump botfp]] + [sum [capacitors residue_amplifier sumn botfn]]) / 2}]

    # Unit mismatch from the kit's model (models_capacitors.spice, sky130_fd_pr__cap_mim_m3_1):
    # sigma(C)/C = sw_mm_cmim/sqrt(wc*lc), with sw_mm_cmim from models_global.spice and wc, lc
    # the widened size in um.
    set w ""
    set l ""
    foreach words [dict get $subckts integrator1] {
        if {[lrange $words 1 3] eq {topp bp0 sky130_fd_pr__cap_mim_m3_1}} {
            foreach word [lrange $words 4 end] {
                regexp {^w=([0-9.e+-]+)$} $word -> w
                regexp {^l=([0-9.e+-]+)$} $word -> l
            }
        }
    }
    if {$w eq "" || $l eq ""} {
        fail "cannot find the size of the first input unit of integrator1"
    }
    set wc [expr {$w + $mim_dw * 1e6}]
    set lc [expr {$l + $mim_dw * 1e6}]
    dict set values cu_sigma_rel [expr {$mm_cmim / sqrt($wc * $lc)}]
    puts [format "capacitors: %.1f s of CPU" [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# Decks of each part
set part_decks {
    integrator1 {integrator1_step integrator_gain}
    integrator2 {integrator2_step integrator_gain}
    residue {residue}
    coarse {coarse_thresholds}
    fine {fine_thresholds}
    noise {integrator_noise}
}

# The capacitors are read on every call, because the leak and noise figures use them.
part_capacitors
set names {}
foreach part $parts {
    if {[dict exists $part_decks $part]} {
        foreach name [dict get $part_decks $part] {
            if {$name ni $names} {
                deck $name [file join $root benches model $name.sp]
                lappend names $name
            }
        }
    }
}
set failed [run_decks $names]
foreach part $parts {
    if {[dict exists $part_decks $part]} {
        set seconds 0
        foreach name [dict get $part_decks $part] {
            set seconds [expr {$seconds + $::cpu($name)}]
        }
        puts [format "%s: %.1f s of CPU" $part $seconds]
    }
}

# A part whose runs failed gives no figures; the others are still printed.
proc part {name body} {
    global part_decks failed problems parts
    if {$name ni $parts} {
        return
    }
    foreach run [dict get $part_decks $name] {
        if {$run in $failed} {
            lappend problems "$name: run $run failed"
            return
        }
    }
    if {[catch {uplevel 1 $body} message]} {
        lappend problems "$name: $message"
    }
}
set problems {}

# A figure far from its design value means that the block did not work in its run.
proc plausible {name low high} {
    set value [dict get $::values $name]
    if {$value < $low || $value > $high} {
        dict unset ::values $name
        error "$name = $value lies outside $low to $high, so the block did not work in its run"
    }
}

# step, leak and settling of the integrators
set cs1 [expr {16 * [dict get $values cu_f]}]
part integrator1 {
    # Leak per clock from the OTA's gain at 1 kHz in P2: a finite gain A leaves Cs/(A Ci)
    # of the held charge behind at each transfer.
    set gain [figure integrator_gain ota1_gain]
    if {$gain <= 1} {
        error "integrator_gain gave an OTA gain of $gain"
    }
    dict set values int1_leak [expr {$cs1 / ($gain * [dict get $values ci1_f])}]

    # The measured step also lost the leak of the V1 held before it. Add that back, then
    # refer the step from the deck's drawn ratio 16 Cu/Ci1 = 2 to the extracted one.
    set step [expr {[figure integrator1_step int1_gain]
                    + [dict get $values int1_leak] * [figure integrator1_step int1_held_ratio]}]
    dict set values int1_gain [expr {$step * 2 * [dict get $values ci1_f] / $cs1}]
    dict set values int1_droop [figure integrator1_step int1_droop]
    dict set values int1_settle [figure integrator1_step int1_settle]
    plausible int1_gain 0.5 1.5
    plausible int1_droop -0.05 0.05
    plausible int1_settle -0.5 0.5
}
part integrator2 {
    # Step coefficient against the drawn capacitors: V1 steps by twice v1_step through C3
    # and is integrated once through C2, so a capacitor slip stays in the ratios
    set expected [expr {(2 * [dict get $values c3_f] + [dict get $values c2_f]) * [figure integrator2_step v1_step] / [dict get $values ci2_f]}]
    dict set values int2_gain [expr {[figure integrator2_step v2_step] / $expected}]
    dict set values int2_settle [figure integrator2_step int2_settle]
    set gain [figure integrator_gain ota2_gain]
    if {$gain <= 1} {
        error "integrator_gain gave an OTA gain of $gain"
    }
    dict set values int2_leak [expr {[dict get $values c2_f] / ($gain * [dict get $values ci2_f])}]
    plausible int2_gain 0.5 1.5
    plausible int2_settle -0.5 0.5
}

# residue amplifier
part residue {
    dict set values res_gain [figure residue res_gain]
    dict set values res_settle [figure residue res_settle]
    plausible res_gain 2 6
    plausible res_settle -0.5 0.5
}

# flash thresholds, each search failing at its limit
part coarse {
    foreach k {0 1 2 3 4 5} {
        set value [figure coarse_thresholds coarse_threshold${k}_v]
        if {abs($value) > 1} {
            error "the search of coarse threshold $k failed"
        }
        dict set values coarse_threshold${k}_v $value
    }
}
part fine {
    foreach k {0 1 2} {
        set value [figure fine_thresholds fine_threshold${k}_v]
        if {abs($value) > 1} {
            error "the search of fine threshold $k failed"
        }
        dict set values fine_threshold${k}_v $value
    }
}

# Comparator offsets are not simulated here, because a mismatch run per corner would
# take hours. The coarse sigma is that of make comparator-offset-300 (benches/comparator_offset.sp,
# 300 samples of the +50 mV comparator): 4.70 mV at tt and 4.58 mV at ss_cold. The hot
# corners take the larger tt figure. The fine comparators have no mismatch run. Their
# input and reference pairs are each an eighth of the area of the coarse input pair, so
# by Pelgrom scaling of two pairs their sigma at R is sqrt(2 x 8) = 4 times the coarse one.
if {"coarse" in $parts || "fine" in $parts} {
    set coarse_sigma [expr {$corner eq "ss_cold" ? 4.58e-3 : 4.70e-3}]
    if {"coarse" in $parts} {
        dict set values coarse_sigma_v $coarse_sigma
    }
    if {"fine" in $parts} {
        dict set values fine_sigma_v [expr {4 * $coarse_sigma}]
    }
}

# Noise per sample, referred to U. ngspice has no periodic noise analysis, so both are
# estimates from .noise in a static phase, each the noise across the input units, whose
# charge is the sample: in P1 (kT/C of the input) integrated over every frequency, and
# in P2, where the OTA, the summing-node switches and the references act. The charge
# that the input units take away in P2 carries their noise, and the parasitic Cp at the
# summing node adds Cp/Cs of it as the node moves between phases; (Cs + Cp)/Cs is the
# upper bound, taken whole. Cp comes from the feedback factor Ci/(Ci + Cs + Cp). The
# white part is integrated over every frequency, where sampling folds it into the
# band. The flicker excess above the white floor in the band (from 1 kHz) is weighted
# by the oversampling ratio of 16, so that a white per-sample noise of the model
# carries the same in-band power.
part noise {
    set beta [figure integrator_noise int1_beta]
    set ci1 [dict get $values ci1_f]
    set parasitic [expr {$ci1 / $beta - $ci1 - $cs1}]
    set band [figure integrator_noise ota_band_v2]
    set above [figure integrator_noise ota_above_v2]
    set flicker [figure integrator_noise ota_flicker_v2]
    set output [expr {$band + $above + 15 * $flicker}]
    set referred [expr {($cs1 + max($parasitic, 0)) / $cs1}]
    dict set values ota_noise_vrms [expr {sqrt($output) * $referred}]
    dict set values ktc_vrms [expr {sqrt([figure integrator_noise ktc_v2])}]
}

# parameter file, in the order of the ideal channel's file
set file [open [file join $root tests cases model_params_ideal.txt]]
set order {}
foreach line [split [read $file] \n] {
    if {[regexp {^([a-z]\w*)\s} $line -> name]} {
        lappend order $name
    }
}
close $file
set missing {}
foreach name $order {
    if {![dict exists $values $name]} {
        lappend missing $name
    }
}
set file [open $out.part w]
puts $file "# Model parameters of ovadsm at $corner, [expr {$lowpower ? "4 MHz in quarter bias" : "16 MHz in full bias"}]"
puts $file "# name value, SI units; voltages are differential"
foreach name $order {
    if {[dict exists $values $name]} {
        set value [dict get $values $name]
        if {[string is double -strict $value] && ![string is integer -strict $value]} {
            set value [format %.6g $value]
        }
        puts $file "$name $value"
        if {[string is double -strict $value]} {puts "$name = $value"} else {puts "$name: $value"}
    }
}
close $file
foreach problem $problems {
    puts "characterise: $problem"
}
if {[llength $problems] || ($parts eq $parts_all && [llength $missing])} {
    file delete $out.part
    fail "no parameter file written; missing: [join $missing {, }]"
}
file rename -force $out.part $out
puts "wrote $out"
